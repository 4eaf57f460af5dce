`timescale 1ns/1ps

// One bubble through the model: with slice 15's trip point above slice 16's, an input between
// them leaves t15 low between t14 and t16 high.
module bubble_tb;

  real  vin = 0.9;
  logic clk = 1'b0;
  logic rst_n;
  logic [4:0] d;
  logic valid;

  risa_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .pd(1'b0), .d(d), .valid(valid));

  always #500 clk = ~clk;

  task automatic convert(input real level);
    vin = level;
    repeat (2) @(posedge clk);
    #600;
    $display("vin = %.4f code = %0d valid = %b t = %b", level, d, valid, dut.t[17:13]);
  endtask

  // reset given as an edge at time zero, so that the register sees it
  initial begin
    rst_n <= 1'b0;
    #250 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    convert(0.862);
    convert(0.9015);
    convert(0.92);
    $finish;
  end

endmodule
