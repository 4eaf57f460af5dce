`timescale 1ns/1ps

// Output register, loaded on the falling edge of clk with an asynchronous reset
module risa_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  output logic [4:0] d,
  output logic       valid
);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= '0;
      valid <= 1'b0;
    end else begin
      d     <= code;
      valid <= 1'b1;
    end
  end

endmodule
