// Calibration logic reset test
`timescale 1ns / 1ps

module reset_test;

  localparam int PERIOD = 1000;
  localparam int DRIVE_AT = 200;
  localparam int CHECK_AT = 700;
  localparam int RESET_CYCLES = 8;
  localparam int WAIT_CYCLES = 40;
  localparam int AFTER_DONE = 64;
  localparam int CYCLE_LIMIT = 1000;
  localparam int OUTPUTS = 7;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       bias_ok;
  logic       cmp;
  logic       host_rst;
  logic       host_gsw;
  logic       host_inj;
  logic       host_trim_en = 1'b0;
  logic [4:0] host_trim = '0;
  logic [4:0] trim;
  logic       rst;
  logic       gsw;
  logic       inj;
  logic       caz;
  logic       cclk;
  logic       cal_done;
  logic       cal_sat;

  cinta_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Hold cmp unknown except from cclk until the next auto-zero, alternating decisions
  logic decision = 1'b0;
  always @(posedge cclk) begin
    decision = ~decision;
    cmp <= #20 decision;
  end
  always @(posedge caz) cmp <= 1'bx;

  integer cycles = 0;
  integer unknowns = 0;
  integer done_cycles = 0;

  task automatic count(input string name, input bit unknown, input string value);
    if (unknown) begin
      unknowns = unknowns + 1;
      $display("UNKNOWN cycle %0d %s %s", cycles, name, value);
    end
  endtask

  task automatic check_outputs();
    count("trim", $isunknown(trim), $sformatf("%b", trim));
    count("rst", $isunknown(rst), $sformatf("%b", rst));
    count("gsw", $isunknown(gsw), $sformatf("%b", gsw));
    count("inj", $isunknown(inj), $sformatf("%b", inj));
    count("caz", $isunknown(caz), $sformatf("%b", caz));
    count("cclk", $isunknown(cclk), $sformatf("%b", cclk));
    count("cal_done", $isunknown(cal_done), $sformatf("%b", cal_done));
  endtask

  task automatic next_cycle();
    #(CHECK_AT - DRIVE_AT);
    check_outputs();
    @(posedge clk);
    cycles = cycles + 1;
    #(DRIVE_AT);
  endtask

  initial begin
    // power-up: every register and input unknown
    {rst_n, bias_ok, cmp, host_rst, host_gsw, host_inj} = 'x;

    // assert rst_n with the other inputs still unknown
    #(DRIVE_AT);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) next_cycle();

    // release rst_n and wait for bias_ok, host controls still unknown
    rst_n = 1'b1;
    bias_ok = 1'b0;
    repeat (WAIT_CYCLES) next_cycle();

    // Run the search, then drive the host controls that cal_done hands over
    bias_ok = 1'b1;
    while (done_cycles < AFTER_DONE && cycles < CYCLE_LIMIT) begin
      next_cycle();
      if (cal_done === 1'b1) begin
        done_cycles = done_cycles + 1;
        {host_rst, host_gsw, host_inj} = 3'(done_cycles);
      end
    end

    if (done_cycles < AFTER_DONE) $display("ERROR cal_done not seen within %0d cycles", CYCLE_LIMIT);
    else $display("SUMMARY cycles %0d outputs %0d unknowns %0d", cycles, OUTPUTS, unknowns);
    $finish(0);
  end

endmodule
