// Calibration logic reset test
`timescale 1ns / 1ps

module reset_test;

  localparam int PERIOD = 1000;
  localparam int DRIVE_AT = 200;
  localparam int CHECK_AT = 700;
  localparam int RESET_CYCLES = 8;
  localparam int WAIT_CYCLES = 40;
  localparam int AFTER_DONE = 64;
  localparam int FRAME_CYCLES = 100;
  localparam int GSW_RELEASE = 2;
  localparam int RST_RELEASE = 4;
  localparam int FRAME_END = 98;
  localparam int CYCLE_LIMIT = 1000;
  localparam int OUTPUTS = 9;

  // Power windows, dumped with the netlist
  localparam logic [1:0] NO_WINDOW = 2'd0;
  localparam logic [1:0] CALIBRATION = 2'd1;
  localparam logic [1:0] INTEGRATION = 2'd2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       bias_ok;
  logic       cmp;
  logic       host_rst;
  logic       host_gsw;
  logic       host_inj;
  logic       host_trim_en;
  logic [4:0] host_trim;
  logic [4:0] trim;
  logic       rst;
  logic       gsw;
  logic       inj;
  logic       caz;
  logic       cclk;
  logic       boost;
  logic       cal_done;
  logic       cal_sat;
  logic [1:0] power_window = NO_WINDOW;

  cinta_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Hold cmp unknown except from cclk until the next auto-zero, alternating decisions
  logic decision = 1'b0;
  always @(posedge cclk) begin
    decision = ~decision;
    cmp <= #20 decision;
  end
  always @(posedge caz) cmp <= 1'bx;

  // Dump the whole netlist on request
  string vcd;
  initial begin
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
      $dumpvars(1, power_window);
    end
  end

  // Hold the clock gate open, for the power of an ungated clock
  initial if ($test$plusargs("hold_gate_enable")) force dut.clock_gate.GATE = 1'b1;

  // End the calibration window as cal_done rises, before the host controls pass through
  always @(posedge cal_done) if (power_window == CALIBRATION) power_window = NO_WINDOW;

  integer cycles = 0;
  integer unknowns = 0;
  integer done_cycles = 0;
  integer frame_cycles = 0;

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
    count("boost", $isunknown(boost), $sformatf("%b", boost));
    count("cal_done", $isunknown(cal_done), $sformatf("%b", cal_done));
    count("cal_sat", $isunknown(cal_sat), $sformatf("%b", cal_sat));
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
    {rst_n, bias_ok, cmp, host_rst, host_gsw, host_inj, host_trim_en, host_trim} = 'x;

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
    power_window = CALIBRATION;
    while (done_cycles < AFTER_DONE && cycles < CYCLE_LIMIT) begin
      next_cycle();
      if (cal_done === 1'b1) begin
        done_cycles = done_cycles + 1;
        // Step the host controls by 37 a cycle, so that host_trim_en and every trim bit change
        {host_trim_en, host_trim, host_rst, host_gsw, host_inj} = 9'(done_cycles * 37);
      end
    end

    // Integrate one frame as a readout would: rst and gsw asserted from the last frame, gsw
    // released, then rst, and both asserted again at its end. The frame starts and ends in the
    // same state, so the window holds exactly one period of the readout.
    {host_rst, host_gsw, host_inj, host_trim_en, host_trim} = {3'b110, 1'b0, 5'd0};
    next_cycle();
    power_window = INTEGRATION;
    while (done_cycles == AFTER_DONE && frame_cycles < FRAME_CYCLES) begin
      next_cycle();
      frame_cycles = frame_cycles + 1;
      if (frame_cycles == GSW_RELEASE) host_gsw = 1'b0;
      if (frame_cycles == RST_RELEASE) host_rst = 1'b0;
      if (frame_cycles == FRAME_END) {host_rst, host_gsw} = 2'b11;
    end
    power_window = NO_WINDOW;

    if (done_cycles < AFTER_DONE) $display("ERROR cal_done not seen within %0d cycles", CYCLE_LIMIT);
    else $display("SUMMARY cycles %0d outputs %0d unknowns %0d", cycles, OUTPUTS, unknowns);
    $finish(0);
  end

endmodule
