`timescale 1ns/1ps

// Real-number model of risa. Every slice samples vin onto its hold node through a first-order
// RC, decides against its own trip point (tap plus offset) a decision time after the sampling
// instant, and holds the result in its NAND latch. The multiplexers turn the thermometer code
// into a 1-of-N code as the circuit does, the fat tree ORs it into code, and risa_logic
// registers it. pd stops the internal clock through a latch that is transparent while clk is
// low, as the clock cell does, and cuts the ladder, so the tap hold nodes track vrefl until pd
// falls and then recover in track time with ladder_tau_s (at once when the file gives none).
// The numbers come from a parameter file that the model bench writes from its own block
// simulations (+risa_params=FILE); noise is drawn per decision from +seed=N.

// hold nodes of one slice, on vin and on its tap
// track (clk low):  dv/dt = (vin - v) / tau, and the tap's likewise with the ladder's tau
// hold:             both frozen from t_s = rising edge of clk + aperture
module risa_sampler_model (
  input  real  vin,
  input  real  ladder,
  input  logic clk,
  input  real  tau_ns,
  input  real  ladder_tau_ns,
  input  real  aperture_ns,
  output real  held,
  output real  tap_held,
  output logic sampled,
  output logic holding
);

  real  v = 0.0;
  real  vin_last = 0.0;
  real  t_last = 0.0;
  real  tap_v = 0.0;
  real  ladder_last = 0.0;
  real  tap_t_last = 0.0;
  logic tracking = 1'b0;
  logic tracked = 1'b0;

  // first-order response to a piecewise-constant vin
  task automatic advance();
    if (tracking)
      v = vin_last + (v - vin_last) * $exp(-($realtime - t_last) / tau_ns);
    t_last = $realtime;
    vin_last = vin;
  endtask

  // The tap side keeps its own time, so that the vin side's arithmetic does not depend on it.
  task automatic advance_tap();
    if (tracking)
      tap_v = ladder_tau_ns > 0.0
        ? ladder_last + (tap_v - ladder_last) * $exp(-($realtime - tap_t_last) / ladder_tau_ns)
        : ladder_last;
    tap_t_last = $realtime;
    ladder_last = ladder;
  endtask

  always @(vin) advance();
  always @(ladder) advance_tap();

  always @(negedge clk) begin
    advance();
    advance_tap();
    tracking = 1'b1;
    tracked = 1'b1;
    holding = 1'b0;
  end

  always @(posedge clk) begin
    #(aperture_ns);
    advance();
    advance_tap();
    tracking = 1'b0;
    held = v;
    tap_held = tap_v;
    sampled = tracked;
    holding = 1'b1;
  end

  // a sampler whose clock is low at power-up tracks from the start
  initial begin
    sampled = 1'b0;
    holding = 1'b0;
    #0;
    if (clk === 1'b0) begin
      tracking = 1'b1;
      tracked = 1'b1;
    end
  end

endmodule


// one comparator
// t = vin_s + noise > trip + (tap_s - tap), valid after t0 + tau ln(vdd / |overdrive|)
// Both outputs of a StrongARM sit high while it resets, so the latch only ever sees a set or a
// reset pulse; a hold node that was never sampled decides to X.
module risa_comparator_model #(
  parameter int INDEX = 1
) (
  input  logic clk,
  input  real  held,
  input  real  tap_held,
  input  logic sampled,
  input  logic holding,
  input  real  trip,
  input  real  tap,
  input  real  t0_ns,
  input  real  tau_ns,
  input  real  noise_v,
  input  real  vdd,
  input  integer seed,
  output logic set_b,
  output logic reset_b
);

  integer draw;
  logic   seeded = 1'b0;
  real    overdrive;
  real    delay_ns;
  logic   decision;

  initial begin
    set_b = 1'b1;
    reset_b = 1'b1;
  end

  // reset phase
  always @(negedge clk) begin
    set_b <= 1'b1;
    reset_b <= 1'b1;
  end

  always @(posedge holding) begin
    if (!seeded) begin
      draw = seed * 100 + INDEX;
      seeded = 1'b1;
    end
    // a settled tap subtracts exactly 0.0, so a running converter decides as before
    overdrive = held + noise_v * $dist_normal(draw, 0, 1000000) / 1.0e6 - trip - (tap_held - tap);
    delay_ns = t0_ns + tau_ns * $ln(vdd / ((overdrive < 0 ? -overdrive : overdrive) + 1.0e-9));
    // A fitted t0 below zero makes the delay negative at large overdrive, and Icarus takes a
    // negative delay as a huge unsigned one, so the decision never reached the latch.
    if (delay_ns < 0.0) delay_ns = 0.0;
    decision = sampled ? (overdrive > 0.0) : 1'bx;
    set_b <= #(delay_ns) ~decision;
    reset_b <= #(delay_ns) decision;
  end

endmodule


// NAND SR latch, state unknown at power-up
module risa_latch_model (
  input  logic set_b,
  input  logic reset_b,
  output logic t,
  output logic tb
);

  always @(set_b or reset_b) begin
    if (!set_b && reset_b) begin
      t = 1'b1;
      tb = 1'b0;
    end else if (set_b && !reset_b) begin
      t = 1'b0;
      tb = 1'b1;
    end else if (set_b !== 1'b1 || reset_b !== 1'b1) begin
      t = 1'bx;
      tb = 1'bx;
    end
  end

endmodule


// transmission-gate multiplexer: onehot k = sel ? tb k : t k, with sel = t k+1
module risa_mux_model (
  input  logic t,
  input  logic tb,
  input  logic sel,
  output logic onehot
);

  assign onehot = sel ? tb : t;

endmodule


// fat-tree OR: code bit b is the OR of every line whose index has bit b set
module risa_encoder_model (
  input  logic [31:1] onehot,
  output logic [4:0]  code
);

  // the lines whose index has bit b set, as a mask over lines 31 to 1
  function automatic logic [31:1] lines_with_bit(input integer b);
    for (int k = 1; k <= 31; k++)
      lines_with_bit[k] = (k >> b) & 1;
  endfunction

  // One OR tree a bit over a constant mask. Icarus runs these at every change of a line,
  // about 48 times a conversion near Nyquist; a loop over the 31 lines took 1.3 ms a
  // conversion there, and a nested loop over lines and bits 13 ms.
  for (genvar b = 0; b < 5; b++) begin : tree
    localparam logic [31:1] LINES = lines_with_bit(b);
    assign code[b] = |(onehot & LINES);
  end

endmodule


module risa_model (
  input  real        vin,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic [4:0] d,
  output logic       valid
);

  // parameters from the bench's block simulations
  real    vdd = 1.8;
  real    vrefl = -1.0;
  real    ladder_tau_ns = 0.0;
  real    tau_ns = 1.0;
  real    aperture_ns = 1.0;
  real    t0_p_ns = 5.0;
  real    tau_p_ns = 1.0;
  real    t0_n_ns = 5.0;
  real    tau_n_ns = 1.0;
  real    noise_v = 0.0;
  real    tap [1:31];
  real    trip [1:31];
  integer seed = 1;

  task automatic read_parameters(input reg [8*256:1] path);
    integer       file;
    integer       found;
    integer       index;
    reg [8*16:1]  key;
    real          value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "risa_model: cannot open %0s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", key);
      if (found != 1) break;
      if (key == "tap" || key == "trip") begin
        found = $fscanf(file, "%d %f", index, value);
        if (found != 2 || index < 1 || index > 31) $fatal(1, "risa_model: bad %0s line in %0s", key, path);
        if (key == "tap") tap[index] = value;
        else trip[index] = value;
      end else begin
        found = $fscanf(file, "%f", value);
        if (found != 1) $fatal(1, "risa_model: no value for %0s in %0s", key, path);
        case (key)
          "vdd":         vdd = value;
          "vrefl":       vrefl = value;
          "ladder_tau_s": ladder_tau_ns = value * 1.0e9;
          "tau_s":       tau_ns = value * 1.0e9;
          "aperture_s":  aperture_ns = value * 1.0e9;
          "t0_p_s":      t0_p_ns = value * 1.0e9;
          "tau_p_s":     tau_p_ns = value * 1.0e9;
          "t0_n_s":      t0_n_ns = value * 1.0e9;
          "tau_n_s":     tau_n_ns = value * 1.0e9;
          "noise_v":     noise_v = value;
          default:       $fatal(1, "risa_model: unknown key %0s in %0s", key, path);
        endcase
      end
    end
    $fclose(file);
  endtask

  reg [8*256:1] path;
  logic         ready = 1'b0;

  initial begin
    for (int k = 1; k <= 31; k++) begin
      tap[k] = 0.0;
      trip[k] = -1.0;
    end
    if (!$value$plusargs("risa_params=%s", path)) $fatal(1, "risa_model: no +risa_params=FILE");
    read_parameters(path);
    for (int k = 1; k <= 31; k++)
      if (trip[k] < 0.0) $fatal(1, "risa_model: no trip point for slice %0d in %0s", k, path);
    if (vrefl < 0.0) $fatal(1, "risa_model: no vrefl in %0s", path);
    if (ladder_tau_ns < 0.0) $fatal(1, "risa_model: negative ladder_tau_s in %0s", path);
    void'($value$plusargs("seed=%d", seed));
    ready = 1'b1;
  end

  // clock gate
  logic enable;
  logic clock;

  always_latch
    if (clk == 1'b0) enable = !pd;

  assign clock = clk & enable;

  // slices
  wire [31:1] t;
  wire [31:1] tb;
  wire [31:1] onehot;
  logic [31:1] sel;
  logic [4:0]  code;

  // slice 31 has no slice above it
  assign sel = {1'b0, t[31:2]};

  for (genvar n = 1; n <= 31; n++) begin : slice
    localparam bit PMOS_INPUT = n <= 15;
    real  ladder;
    real  held;
    real  tap_held;
    logic sampled;
    logic holding;
    logic set_b;
    logic reset_b;

    // with the top switch open the ladder carries no current and every tap sits at vrefl
    always @(pd or ready) ladder = pd === 1'b1 ? vrefl : tap[n];

    risa_sampler_model sampler (
      .vin(vin), .ladder(ladder), .clk(clock), .tau_ns(tau_ns), .ladder_tau_ns(ladder_tau_ns),
      .aperture_ns(aperture_ns), .held(held), .tap_held(tap_held), .sampled(sampled),
      .holding(holding)
    );

    risa_comparator_model #(.INDEX(n)) comparator (
      .clk(clock), .held(held), .tap_held(tap_held), .sampled(sampled), .holding(holding),
      .trip(trip[n]), .tap(tap[n]),
      .t0_ns(PMOS_INPUT ? t0_p_ns : t0_n_ns), .tau_ns(PMOS_INPUT ? tau_p_ns : tau_n_ns),
      .noise_v(noise_v), .vdd(vdd), .seed(seed),
      .set_b(set_b), .reset_b(reset_b)
    );

    risa_latch_model latch (.set_b(set_b), .reset_b(reset_b), .t(t[n]), .tb(tb[n]));

    risa_mux_model mux (.t(t[n]), .tb(tb[n]), .sel(sel[n]), .onehot(onehot[n]));
  end

  risa_encoder_model encoder (.onehot(onehot), .code(code));

  risa_logic logic_register (
    .clk(clock), .rst_n(rst_n), .pd(pd), .code(code), .d(d), .valid(valid)
  );

endmodule
