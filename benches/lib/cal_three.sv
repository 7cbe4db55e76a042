// Three calibrators for one co-simulation
`timescale 1ns / 1ns

module cal_three (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       host_rst,
    input  logic       host_gsw,
    input  logic       host_inj,
    input  logic       bias_ok_low,
    input  logic       cmp_low,
    input  logic       bias_ok_mid,
    input  logic       cmp_mid,
    input  logic       bias_ok_high,
    input  logic       cmp_high,
    output logic [4:0] trim_low,
    output logic       rst_low,
    output logic       gsw_low,
    output logic       inj_low,
    output logic       caz_low,
    output logic       cclk_low,
    output logic       boost_low,
    output logic       cal_done_low,
    output logic [4:0] trim_mid,
    output logic       rst_mid,
    output logic       gsw_mid,
    output logic       inj_mid,
    output logic       caz_mid,
    output logic       cclk_mid,
    output logic       boost_mid,
    output logic       cal_done_mid,
    output logic [4:0] trim_high,
    output logic       rst_high,
    output logic       gsw_high,
    output logic       inj_high,
    output logic       caz_high,
    output logic       cclk_high,
    output logic       boost_high,
    output logic       cal_done_high
);

  // ngspice runs one Icarus engine per process, so the three channels share it. The bench reads
  // each channel's own code, so the host override stays off and cal_sat is left unread.
  cinta_cal low (
      .clk, .rst_n, .host_rst, .host_gsw, .host_inj,
      .bias_ok(bias_ok_low), .cmp(cmp_low), .trim(trim_low), .rst(rst_low), .gsw(gsw_low),
      .inj(inj_low), .caz(caz_low), .cclk(cclk_low), .boost(boost_low), .cal_done(cal_done_low), .cal_sat(),
      .host_trim_en(1'b0), .host_trim(5'd0)
  );

  cinta_cal mid (
      .clk, .rst_n, .host_rst, .host_gsw, .host_inj,
      .bias_ok(bias_ok_mid), .cmp(cmp_mid), .trim(trim_mid), .rst(rst_mid), .gsw(gsw_mid),
      .inj(inj_mid), .caz(caz_mid), .cclk(cclk_mid), .boost(boost_mid), .cal_done(cal_done_mid), .cal_sat(),
      .host_trim_en(1'b0), .host_trim(5'd0)
  );

  cinta_cal high (
      .clk, .rst_n, .host_rst, .host_gsw, .host_inj,
      .bias_ok(bias_ok_high), .cmp(cmp_high), .trim(trim_high), .rst(rst_high), .gsw(gsw_high),
      .inj(inj_high), .caz(caz_high), .cclk(cclk_high), .boost(boost_high), .cal_done(cal_done_high), .cal_sat(),
      .host_trim_en(1'b0), .host_trim(5'd0)
  );

endmodule
