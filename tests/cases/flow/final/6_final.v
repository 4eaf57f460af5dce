// Final netlist of a stock flow run (make logic, flow/synth_logic.py) on the working tree of commit d509e83
module risa_logic (clk,
    pd,
    rst_n,
    valid,
    code,
    d);
 input clk;
 input pd;
 input rst_n;
 output valid;
 input [4:0] code;
 output [4:0] d;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire clear_n;
 wire \loads[0] ;
 wire \loads[1] ;
 wire clknet_0_clk;
 wire net2;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sky130_fd_sc_hd__and2_2 _09_ (.A(code[1]),
    .B(_05_),
    .X(_01_));
 sky130_fd_sc_hd__and2_2 _10_ (.A(_05_),
    .B(code[0]),
    .X(_00_));
 sky130_fd_sc_hd__and2_2 _11_ (.A(_05_),
    .B(code[2]),
    .X(_02_));
 sky130_fd_sc_hd__nor2b_1 _12_ (.A(pd),
    .B_N(rst_n),
    .Y(clear_n));
 sky130_fd_sc_hd__and2_2 _13_ (.A(_05_),
    .B(code[4]),
    .X(_04_));
 sky130_fd_sc_hd__and2_2 _14_ (.A(_05_),
    .B(code[3]),
    .X(_03_));
 sky130_fd_sc_hd__xnor2_1 _15_ (.A(_05_),
    .B(\loads[0] ),
    .Y(_07_));
 sky130_fd_sc_hd__mux2_4 _16_ (.A0(_06_),
    .A1(\loads[1] ),
    .S(_05_),
    .X(_08_));
 sky130_fd_sc_hd__ha_1 _17_ (.A(\loads[0] ),
    .B(\loads[1] ),
    .COUT(_05_),
    .SUM(_06_));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \d[0]$_DFF_NN0_  (.D(_00_),
    .Q(d[0]),
    .RESET_B(net2),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \d[1]$_DFF_NN0_  (.D(_01_),
    .Q(d[1]),
    .RESET_B(net2),
    .CLK_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \d[2]$_DFF_NN0_  (.D(_02_),
    .Q(d[2]),
    .RESET_B(net2),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \d[3]$_DFF_NN0_  (.D(_03_),
    .Q(d[3]),
    .RESET_B(net2),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \d[4]$_DFF_NN0_  (.D(_04_),
    .Q(d[4]),
    .RESET_B(net2),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \loads[0]$_DFFE_NN0P_  (.D(_07_),
    .Q(\loads[0] ),
    .RESET_B(net2),
    .CLK_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \loads[1]$_DFFE_NN0P_  (.D(_08_),
    .Q(\loads[1] ),
    .RESET_B(net2),
    .CLK_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__buf_2 place2 (.A(clear_n),
    .X(net2));
 sky130_fd_sc_hd__dfrtn_1 \valid$_DFF_NN0_  (.D(_05_),
    .Q(valid),
    .RESET_B(net2),
    .CLK_N(clknet_1_0__leaf_clk));
endmodule
