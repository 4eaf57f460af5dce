`timescale 1ns/1ps

// Reset test of the output logic: copies of the real-number model of risa, each powered up
// with its clock high or low, and reset at random instants
module logic_reset;

  localparam int  COPIES = 32;
  localparam int  PULSES = 6;
  localparam real PERIOD = 1000.0;

  // kinds of reset instant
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

  function automatic int count_unknown(input logic [5:0] bits);
    int count = 0;
    for (int b = 0; b < 6; b++)
      if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
    return count;
  endfunction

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

    logic       clock;
    logic       reset_n;
    logic [4:0] d;
    logic       valid;
    integer     seed = SEED;
    real        first_edge;

    risa_model dut (.vin(vin), .clk(clock), .rst_n(reset_n), .d(d), .valid(valid));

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

    // Power-up levels are given with nonblocking assignments, so that every process of the
    // model is already waiting when they change.
    initial begin
      first_edge = $dist_uniform(seed, 500, 499500) / 1000.0;
      clock <= HIGH_AT_POWER_UP;
      reset_n <= 1'b0;
      #(first_edge) clock = ~clock;
      forever #(PERIOD / 2) clock = ~clock;
    end

    initial begin
      int kind;

      // once first_edge is drawn
      #0.001;
      wait_until(instant(FIRST_RELEASE, $realtime));
      reset_n = 1'b1;
      releases++;
      near_edge += FIRST_RELEASE == NEAR_FALL || FIRST_RELEASE == NEAR_RISE;
      repeat (PULSES) begin
        kind = $dist_uniform(seed, NEAR_FALL, ANY_TIME);
        wait_until(instant(kind, $realtime + 1000.0));
        reset_n = 1'b0;
        kind = $dist_uniform(seed, NEAR_FALL, ANY_TIME);
        wait_until(instant(kind, $realtime + 10.0));
        reset_n = 1'b1;
        releases++;
        near_edge += kind != ANY_TIME;
      end
      done[n] = 1'b1;
    end

    // outputs as the register holds them, just before each clock edge
    always @(clock)
      if ($realtime > 0.0) begin
        samples++;
        unknown_bits += count_unknown({d, valid});
      end
  end

  initial begin
    wait (&done);
    #(3 * PERIOD);
    $display("reset_samples = %0d", samples);
    $display("reset_releases = %0d", releases);
    $display("near_edge_releases = %0d", near_edge);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
