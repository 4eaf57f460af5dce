`timescale 1ns/1ps

// Output register of risa. It loads code on the falling edge of clk and is reset
// asynchronously by rst_n. The first load after reset only arms the register: d stays 0 and
// valid low, and the code is taken from the second load on. If clk is high while the supply
// comes up and rst_n is released before the first falling edge, that first load encodes hold
// nodes that were never sampled and latch states from power-up, and valid must not vouch for it.
module risa_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  output logic [4:0] d,
  output logic       valid
);

  logic armed;

  // At the first edge after the release, d and valid see their own reset value at their
  // inputs, so a release close to that edge can only disturb armed, which has a whole period
  // to settle before it is used.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
      d     <= '0;
      valid <= 1'b0;
    end else begin
      armed <= 1'b1;
      d     <= armed ? code : '0;
      valid <= armed;
    end
  end

endmodule
