`timescale 1ns/1ps

// Self-checking testbench of the output logic around the real-number model of risa
module logic_bench;

  localparam real PERIOD = 1000.0;
  localparam real VREFL = 0.5;
  localparam real VREFH = 1.3;
  localparam real LSB = (VREFH - VREFL) / 32.0;
  localparam int  LOADS_TO_VALID = 4;
  localparam int  EVENTS = 160;

  // kinds of instant for pd and rst_n
  localparam int NEAR_FALL = 0;
  localparam int NEAR_RISE = 1;
  localparam int ANY_TIME = 2;

  real        vin = 0.0;
  logic       clk;
  logic       rst_n;
  logic       pd;
  logic [4:0] d;
  logic       valid;

  risa_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .valid(valid));

  // trip points of the parameter file
  real trip [1:31];

  task automatic read_trips(input reg [8*256:1] path);
    integer      file;
    integer      found;
    integer      index;
    reg [8*16:1] key;
    real         value;
    for (int k = 1; k <= 31; k++) trip[k] = -1.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_bench: cannot open %0s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", key);
      if (found != 1) break;
      if (key == "trip" || key == "tap") begin
        found = $fscanf(file, "%d %f", index, value);
        if (found != 2 || index < 1 || index > 31) $fatal(1, "logic_bench: bad %0s line in %0s", key, path);
        if (key == "trip") trip[index] = value;
      end else begin
        found = $fscanf(file, "%f", value);
        if (found != 1) $fatal(1, "logic_bench: no value for %0s in %0s", key, path);
      end
    end
    $fclose(file);
    for (int k = 1; k <= 31; k++) begin
      if (trip[k] < 0.0) $fatal(1, "logic_bench: no trip point for slice %0d", k);
      if (k > 1 && trip[k] <= trip[k - 1])
        $fatal(1, "logic_bench: trip points are not monotonic at slice %0d", k);
    end
  endtask

  // ideal code: the number of trip points below the sampled input
  function automatic logic [4:0] ideal(input real level);
    int count = 0;
    for (int k = 1; k <= 31; k++)
      if (level > trip[k]) count++;
    return count[4:0];
  endfunction

  // clock, low at power-up. Levels at time zero are given with nonblocking assignments, so
  // that every process of the model is already waiting when they change.
  initial begin
    clk <= 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Reference of the register. A rising edge of clk reaches the converter only if pd is low
  // at that edge, and the falling edge after it then loads the code sampled there, unless
  // rst_n or pd holds the register. valid rises on the fourth load after the later of the
  // two is released, and d reads 0 until then.
  logic [4:0] sampled = '0;
  bit         passed = 1'b0;
  int         loads = 0;
  logic [4:0] expected_d = '0;
  logic       expected_valid = 1'b0;

  function automatic bit holding();
    return rst_n !== 1'b1 || pd !== 1'b0;
  endfunction

  // checks
  int failures = 0;
  int checks = 0;
  bit covered [0:31];

  task automatic check(input string name, input logic [4:0] seen, input logic [4:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("logic_bench: %0s is %0d, expected %0d, at %0.3f ns (vin %0.4f V, load %0d)", name, seen,
                 wanted, $realtime, vin, loads);
    end
  endtask

  // where the receiving block takes the outputs, just before each rising edge
  always @(posedge clk) begin
    check("d", d, expected_d);
    check("valid", {4'b0, valid}, {4'b0, expected_valid});
    if (expected_valid) covered[expected_d] = 1'b1;
    passed = pd === 1'b0;
    if (passed) sampled = ideal(vin);
  end

  // each load, right after it
  always @(negedge clk)
    if (passed && !holding()) begin
      loads++;
      expected_d = loads >= LOADS_TO_VALID ? sampled : 5'd0;
      expected_valid = loads >= LOADS_TO_VALID;
      #0.001;
      check("d after a load", d, expected_d);
      check("valid after a load", {4'b0, valid}, {4'b0, expected_valid});
    end

  // each clear, right after pd rises or rst_n falls
  always @(posedge pd or negedge rst_n) begin
    loads = 0;
    expected_d = '0;
    expected_valid = 1'b0;
    #0.001;
    check("d after a clear", d, 5'd0);
    check("valid after a clear", {4'b0, valid}, 5'd0);
  end

  // stimuli: the input moves at falling edges, so it has settled when it is sampled
  task automatic convert(input real level);
    @(negedge clk);
    vin = level;
  endtask

  task automatic ramp(input real from, input real to, input int steps);
    for (int n = 0; n <= steps; n++)
      convert(from + (to - from) * n / steps);
  endtask

  task automatic reset_pulse(input real assert_after, input real release_after);
    @(negedge clk);
    #(assert_after) rst_n = 1'b0;
    #(release_after) rst_n = 1'b1;
  endtask

  integer seed = 7;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1.0e6);
  endfunction

  // the middle of a random code, at least 8 mV from every trip point
  function automatic real centre();
    return VREFL + ($dist_uniform(seed, 0, 31) + 0.5) * LSB;
  endfunction

  // instants of pd and rst_n: the clock's edges are on whole multiples of half a period
  function automatic real next_edge(input real after, input bit falling);
    real edge_time = PERIOD * $ceil(after / PERIOD);
    if (!falling) edge_time -= PERIOD / 2;
    while (edge_time < after) edge_time += PERIOD;
    return edge_time;
  endfunction

  // within a nanosecond of the edge, before or after it, never on it
  function automatic real near(input real edge_time);
    real offset = $dist_uniform(seed, 1, 1000) / 1000.0;
    return $dist_uniform(seed, 0, 1) ? edge_time + offset : edge_time - offset;
  endfunction

  function automatic real instant(input int kind, input real after);
    case (kind)
      NEAR_FALL: return near(next_edge(after + 1.0, 1'b1));
      NEAR_RISE: return near(next_edge(after + 1.0, 1'b0));
      default:   return after + $dist_uniform(seed, 1, 3000);
    endcase
  endfunction

  task automatic wait_until(input real moment);
    #(moment - $realtime);
  endtask

  int power_downs = 0;
  int near_edge_power_downs = 0;

  // assert or release pd or rst_n at a random instant of a random kind
  task automatic change(input bit on_pd, input bit asserted);
    int kind = $dist_uniform(seed, NEAR_FALL, ANY_TIME);
    wait_until(instant(kind, $realtime + 10.0));
    if (on_pd) pd = asserted;
    else rst_n = !asserted;
    if (on_pd && !asserted) begin
      power_downs++;
      near_edge_power_downs += kind != ANY_TIME;
    end
  endtask

  // pd alone, rst_n alone, or both in a random order with either released last
  task automatic random_event();
    int form = $dist_uniform(seed, 0, 3);
    bit first_pd = $dist_uniform(seed, 0, 1);
    bit last_pd = form == 2;
    case (form)
      0: begin
        change(1'b1, 1'b1);
        change(1'b1, 1'b0);
      end
      1: begin
        change(1'b0, 1'b1);
        change(1'b0, 1'b0);
      end
      default: begin
        change(first_pd, 1'b1);
        change(!first_pd, 1'b1);
        change(!last_pd, 1'b0);
        change(last_pd, 1'b0);
      end
    endcase
  endtask

  reg [8*256:1] path;
  int           codes = 0;

  initial begin
    if (!$value$plusargs("risa_params=%s", path)) $fatal(1, "logic_bench: no +risa_params=FILE");
    read_trips(path);

    // reset from power-up, released while clk is low
    rst_n <= 1'b0;
    pd <= 1'b0;
    vin = VREFL + 10.5 * LSB;
    #(PERIOD / 4) rst_n = 1'b1;

    // ramps up and down from below vrefl to above vrefh, a fifth of an LSB a conversion
    ramp(VREFL - 3 * LSB, VREFH + 3 * LSB, 190);
    ramp(VREFH + 3 * LSB, VREFL - 3 * LSB, 190);

    // each trip point approached from both sides
    for (int k = 1; k <= 31; k++) begin
      convert(trip[k] - 0.2e-3);
      convert(trip[k] + 0.2e-3);
    end

    // random levels over a range beyond both ends
    repeat (300) convert(uniform(VREFL - 0.2, VREFH + 0.2));

    // full-scale steps, out to the rails
    repeat (4) begin
      convert(VREFL);
      convert(VREFH);
      convert(VREFL + 0.5 * LSB);
      convert(VREFH - 0.5 * LSB);
      convert(0.0);
      convert(1.8);
      convert(VREFL - 0.1);
      convert(VREFH + 0.1);
    end

    // reset in mid-run, released once with clk low and once with clk high
    reset_pulse(PERIOD / 4, PERIOD);
    repeat (40) convert(uniform(VREFL - 0.1, VREFH + 0.1));
    reset_pulse(PERIOD / 4, 1.5 * PERIOD);
    repeat (40) convert(uniform(VREFL - 0.1, VREFH + 0.1));

    // pd and rst_n at random instants. The taps recover from vrefl for a few microseconds
    // after pd falls, so the input then stays at code centres until two loads after valid.
    repeat (EVENTS) begin
      convert(centre());
      random_event();
      repeat (LOADS_TO_VALID + 2) convert(centre());
      repeat (2) convert(uniform(VREFL - 0.1, VREFH + 0.1));
    end

    repeat (2) @(posedge clk);
    for (int code = 0; code < 32; code++) codes += covered[code];
    $display("checks = %0d", checks);
    $display("codes_covered = %0d", codes);
    $display("failures = %0d", failures);
    $display("power_downs = %0d", power_downs);
    $display("near_edge_power_downs = %0d", near_edge_power_downs);
    $finish;
  end

endmodule
