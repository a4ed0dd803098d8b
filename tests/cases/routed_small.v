module small (clk,
    a,
    y);
 input clk;
 input [1:0] a;
 output y;

 wire _0_;
 wire \state[0] ;
 wire clknet;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a[1]),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtn_1 \state[0]$_DFF_NN0_  (.D(_0_),
    .Q(\state[0] ),
    .RESET_B(a[0]),
    .CLK_N(clknet));
 sky130_fd_sc_hd__inv_1 clkbuf (.A(clk),
    .Y(clknet));
 sky130_fd_sc_hd__inv_1 clkload0 (.A(clknet));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__inv_1 output1 (.A(\state[0] ),
    .Y(y));
endmodule
