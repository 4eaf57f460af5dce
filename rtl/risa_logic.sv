`timescale 1ns/1ps

// Output register of risa. It loads code on the falling edge of clk. rst_n (active low) and pd
// (power-down, active high) each clear it asynchronously: d, valid and a two-bit count of loads.
// valid rises on the fourth load after the later of the two is released, and d reads 0 until
// then. After power-up or power-down the ladder recharges the 31 tap hold capacitors in track
// time only; with the release just before a rising edge, the second and third loads take samples
// whose taps are still up to 44 and 3.7 mV off at slow_cold, and the fourth is the first within
// the 2.5 mV budget (design review, finding 18). If clk is high while the supply comes up and
// rst_n is released before the first falling edge, the first load encodes hold nodes that were
// never sampled, which the count also skips.
module risa_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [4:0] code,
  output logic [4:0] d,
  output logic       valid
);

  logic       clear_n;  // low while reset or power-down holds the register
  logic [1:0] loads;    // loads since the release, stops at 3

  assign clear_n = rst_n & ~pd;

  // At the first edge after the release, d and valid see their own cleared value at their
  // inputs and only bit 0 of loads has a new one, so a release close to that edge can at most
  // leave loads at 0 for one more load; it cannot give a count that skips a load.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      loads <= 2'd0;
      d     <= '0;
      valid <= 1'b0;
    end else begin
      if (loads != 2'd3) loads <= loads + 2'd1;
      d     <= (loads == 2'd3) ? code : '0;
      valid <= (loads == 2'd3);
    end
  end

endmodule
