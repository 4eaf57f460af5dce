`timescale 1ns/1ps

// Reset test of the output logic: copies of the real-number model of risa, each powered up
// with its clock high or low and with pd high or low, then reset and powered down at random
// instants
module logic_reset;

  localparam int  COPIES = 32;
  localparam int  PULSES = 8;
  localparam real PERIOD = 1000.0;
  localparam int  LOADS_TO_VALID = 4;

  // kinds of instant
  localparam int BEFORE_FIRST_FALL = 0;
  localparam int NEAR_FALL = 1;
  localparam int NEAR_RISE = 2;
  localparam int ANY_TIME = 3;

  real               vin = 0.9;
  logic [COPIES-1:0] done = '0;
  int                samples = 0;
  int                unknown_bits = 0;
  int                releases = 0;
  int                near_edge = 0;
  int                checks = 0;
  int                failures = 0;

  function automatic int count_unknown(input logic [5:0] bits);
    int count = 0;
    for (int b = 0; b < 6; b++)
      if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input int copy, input string what, input bit good);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("logic_reset: copy %0d, %0s, at %0.3f ns", copy, what, $realtime);
    end
  endtask

  // shared input, a new level at random instants
  integer input_seed = 11;

  initial forever begin
    #($dist_uniform(input_seed, 300, 1700));
    vin = 0.3 + 1.2 * $dist_uniform(input_seed, 0, 1000) / 1000.0;
  end

  for (genvar n = 0; n < COPIES; n++) begin : copy
    // The seeds are spread apart because the first draw of $dist_uniform follows a small seed
    // almost linearly, which gave every copy nearly the same clock phase.
    localparam int SEED = 7919 * (n + 1) + 104729 * n * n;
    localparam int FIRST_RELEASE = n % 4;
    localparam bit HIGH_AT_POWER_UP = (n / 4) % 2;
    localparam bit PD_AT_POWER_UP = (n / 8) % 2;

    logic       clock;
    logic       reset_n;
    logic       pd;
    logic [4:0] d;
    logic       valid;
    integer     seed = SEED;
    real        first_edge;
    int         loads = 0;

    risa_model dut (.vin(vin), .clk(clock), .rst_n(reset_n), .pd(pd), .d(d), .valid(valid));

    // time of the first edge of the given sense at or after a time
    function automatic real next_edge(input real after, input bit falling);
      real edge_time = first_edge;
      bit  edge_falling = HIGH_AT_POWER_UP;
      while (edge_time < after || edge_falling != falling) begin
        edge_time += PERIOD / 2;
        edge_falling = !edge_falling;
      end
      return edge_time;
    endfunction

    // within a nanosecond of the edge, never on it
    function automatic real near(input real edge_time);
      real offset = $dist_uniform(seed, 1, 1000) / 1000.0;
      return $dist_uniform(seed, 0, 1) ? edge_time + offset : edge_time - offset;
    endfunction

    function automatic real instant(input int kind, input real after);
      case (kind)
        BEFORE_FIRST_FALL:
          return after + (next_edge(after, 1'b1) - after) * $dist_uniform(seed, 1, 999) / 1000.0;
        NEAR_FALL:         return near(next_edge(after + 1.0, 1'b1));
        NEAR_RISE:         return near(next_edge(after + 1.0, 1'b0));
        default:           return after + $dist_uniform(seed, 1, 3000);
      endcase
    endfunction

    task automatic wait_until(input real moment);
      #(moment - $realtime);
    endtask

    // assert or release pd or rst_n at a random instant of a random kind
    task automatic change(input bit on_pd, input bit asserted, input real after);
      int kind = $dist_uniform(seed, NEAR_FALL, ANY_TIME);
      wait_until(instant(kind, after));
      if (on_pd) pd = asserted;
      else reset_n = !asserted;
      if (!asserted) begin
        releases++;
        near_edge += kind != ANY_TIME;
      end
    endtask

    // Power-up levels are given with nonblocking assignments, so that every process of the
    // model is already waiting when they change.
    initial begin
      first_edge = $dist_uniform(seed, 500, 499500) / 1000.0;
      clock <= HIGH_AT_POWER_UP;
      reset_n <= 1'b0;
      pd <= PD_AT_POWER_UP;
      #(first_edge) clock = ~clock;
      forever #(PERIOD / 2) clock = ~clock;
    end

    initial begin
      int  form;
      bit  first_pd;

      // once first_edge is drawn
      #0.001;
      wait_until(instant(FIRST_RELEASE, $realtime));
      reset_n = 1'b1;
      releases++;
      near_edge += FIRST_RELEASE == NEAR_FALL || FIRST_RELEASE == NEAR_RISE;
      if (PD_AT_POWER_UP) change(1'b1, 1'b0, $realtime + 1.0);

      // rst_n alone, pd alone, or both in a random order with either released last
      repeat (PULSES) begin
        form = $dist_uniform(seed, 0, 3);
        first_pd = $dist_uniform(seed, 0, 1);
        case (form)
          0, 1: begin
            change(form == 1, 1'b1, $realtime + 1000.0);
            change(form == 1, 1'b0, $realtime + 10.0);
          end
          default: begin
            change(first_pd, 1'b1, $realtime + 1000.0);
            change(!first_pd, 1'b1, $realtime + 10.0);
            change(form == 2, 1'b0, $realtime + 10.0);
            change(form != 2, 1'b0, $realtime + 10.0);
          end
        endcase
      end
      done[n] = 1'b1;
    end

    // outputs as the register holds them, just before each clock edge
    always @(clock)
      if ($realtime > 0.0) begin
        samples++;
        unknown_bits += count_unknown({d, valid});
      end

    // Loads are counted on the register's own clock, since the clock gate's latch comes up in
    // an unknown state when clk is high at power-up. Each load and each clear is checked
    // right after it.
    always @(negedge dut.clock)
      if (reset_n === 1'b1 && pd === 1'b0) begin
        loads++;
        #0.001;
        check(n, "valid after a load", valid === (loads >= LOADS_TO_VALID));
        if (loads < LOADS_TO_VALID) check(n, "d after an early load", d === 5'd0);
      end

    always @(negedge reset_n or posedge pd) begin
      loads = 0;
      #0.001;
      check(n, "d and valid after a clear", {d, valid} === 6'd0);
    end
  end

  initial begin
    wait (&done);
    #(3 * PERIOD);
    $display("reset_samples = %0d", samples);
    $display("reset_releases = %0d", releases);
    $display("near_edge_releases = %0d", near_edge);
    $display("unknown_outputs = %0d", unknown_bits);
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
