`timescale 1ns/1ps

// Stimulus around risa_model: a staircase ramp or a coherent sine, one conversion a line
module risa_model_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam int  LOADS_TO_VALID = 4;

  real    vin = 0.0;
  logic   clk = 1'b0;
  logic   rst_n;
  logic   pd;
  logic [4:0] d;
  logic   valid;

  // stimulus settings from the plusargs
  reg [8*16:1]  stimulus;
  reg [8*256:1] out_path;
  integer conversions;
  real    start_v, step_v;
  real    center_v, amplitude_v, cycles;
  integer record_length;
  real    aperture_ns, fine_ns, window_ns;
  integer out;

  risa_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .valid(valid));

  // clock: rising 50% point on every whole microsecond, high for half the period
  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Power-down from power-up, released after reset and before the first sampling edge, so
  // conversion n is the nth load after pd falls. Both start with nonblocking assignments, so
  // that the register sees their edges at time zero.
  initial begin
    rst_n <= 1'b0;
    pd <= 1'b1;
    #250 rst_n = 1'b1;
    #250 pd = 1'b0;
  end

  // sampling edge n (n = 1, 2, ...) is at n microseconds
  function automatic real ramp_level(input real time_ns);
    integer n;
    n = $rtoi((time_ns + PERIOD_NS / 2) / PERIOD_NS);
    return start_v + step_v * (n - 1);
  endfunction

  function automatic real sine_level(input real time_ns);
    real phase;
    phase = 2.0 * 3.14159265358979 * cycles * (time_ns / PERIOD_NS - 1.0) / record_length;
    return center_v + amplitude_v * $sin(phase);
  endfunction

  function automatic bit known(input logic [4:0] value);
    return !$isunknown(value);
  endfunction

  // The ramp moves at each falling edge, so every slice tracks a settled level. The sine
  // moves in steps of fine_ns over the window_ns before each sampling instant, where the
  // sampler's RC response decides the held value. It starts the window from a level set at
  // the falling edge, which the hold nodes have settled to by then.
  initial begin : drive
    real now, instant;
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "risa_model_tb: no +stimulus");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "risa_model_tb: no +conversions");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "risa_model_tb: no +out");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "risa_model_tb: cannot write %0s", out_path);
    if (stimulus == "ramp") begin
      if (!$value$plusargs("start=%f", start_v) || !$value$plusargs("step=%f", step_v))
        $fatal(1, "risa_model_tb: the ramp needs +start and +step");
      vin = ramp_level(0.0);
      forever begin
        #(PERIOD_NS / 2);
        vin = ramp_level($realtime);
        #(PERIOD_NS / 2);
      end
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("center=%f", center_v) || !$value$plusargs("amplitude=%f", amplitude_v) ||
          !$value$plusargs("cycles=%f", cycles) || !$value$plusargs("record=%d", record_length) ||
          !$value$plusargs("aperture_ns=%f", aperture_ns) || !$value$plusargs("fine_ns=%f", fine_ns) ||
          !$value$plusargs("window_ns=%f", window_ns))
        $fatal(1, "risa_model_tb: the sine needs +center, +amplitude, +cycles, +record, +aperture_ns, +fine_ns and +window_ns");
      if (window_ns >= PERIOD_NS / 2 - aperture_ns) $fatal(1, "risa_model_tb: window longer than the track phase");
      vin = sine_level(PERIOD_NS - window_ns);
      forever begin
        @(negedge clk);
        instant = $realtime + PERIOD_NS / 2 + aperture_ns;
        vin = sine_level(instant - window_ns);
        #(PERIOD_NS / 2 + aperture_ns - window_ns);
        // each step holds the level of its own midpoint
        for (now = instant - window_ns; now < instant - fine_ns / 2; now = now + fine_ns) begin
          vin = sine_level(now + fine_ns / 2);
          #(fine_ns);
        end
      end
    end else
      $fatal(1, "risa_model_tb: unknown stimulus %0s", stimulus);
  end

  // The code of sampling edge n is loaded at the falling edge after it and read 100 ns later.
  // The loads before the fourth must leave valid low and d at 0, and the fourth must raise valid.
  initial begin : record
    real held;
    $fwrite(out, "conversion vin_v code valid\n");
    for (int n = 1; n <= conversions; n++) begin
      @(posedge clk);
      held = vin;
      @(negedge clk);
      #100;
      if (n < LOADS_TO_VALID && (valid !== 1'b0 || d !== 5'd0))
        $fatal(1, "risa_model_tb: load %0d after pd fell has valid %b and d %b", n, valid, d);
      if (n == LOADS_TO_VALID && valid !== 1'b1)
        $fatal(1, "risa_model_tb: load %0d after pd fell has valid %b", n, valid);
      if (known(d)) $fwrite(out, "%0d %.9f %0d %0d\n", n, held, d, valid === 1'b1);
      else $fwrite(out, "%0d %.9f -1 %0d\n", n, held, valid === 1'b1);
    end
    $fclose(out);
    $finish;
  end

endmodule
