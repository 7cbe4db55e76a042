module cinta_cal (clk,
    cal_done,
    d);
 input clk;
 output cal_done;
 input d;

 wire gclk;
 wire clknet_0_gclk;
 wire _000_;
 wire \state[0] ;

 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(_000_),
    .GCLK(gclk),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_gclk));
 sky130_fd_sc_hd__inv_1 _097_ (.A(cal_done),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(d),
    .Q(\state[0] ),
    .RESET_B(clk),
    .CLK(clk));
 sky130_fd_sc_hd__dfstp_1 cal_done$_DFFE_PN0P_ (.D(\state[0] ),
    .Q(cal_done),
    .SET_B(clk),
    .CLK(gclk));
endmodule
