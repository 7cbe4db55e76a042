// Calibration logic testbench
`timescale 1ns / 1ps

module cal_bench;

  localparam int PERIOD = 1000;
  localparam int DRIVE_AT = 200;
  localparam int CHECK_AT = 700;
  localparam int TRIAL_CYCLES = 64;
  localparam int TRIALS = 5;
  localparam int RESET_CYCLES = 4;
  localparam int AFTER_DONE = 100;

  // Count from the first clock edge that samples bias_ok high: two synchroniser edges, two more
  // that see it held, one to enter the search, and one more for the registered cal_done.
  localparam int FIRST_TRIAL = 5;
  localparam int DONE_AT = FIRST_TRIAL + TRIALS * TRIAL_CYCLES;
  localparam int CASE_LIMIT = 4 * RESET_CYCLES + 2000 + 2 * (DONE_AT + AFTER_DONE);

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

  // case fields
  integer case_id;
  integer corner;
  integer step_nv[32];
  integer reference_nv;
  integer offset_nv;
  integer drift_nv;
  integer bias_delay;
  integer reset_cycle;
  integer host_seed;
  integer expected_code;

  // Decide each trial at cclk and forget the decision at the next auto-zero
  always @(posedge cclk) cmp <= #20 step_nv[trim] + drift_nv > reference_nv + offset_nv;
  always @(posedge caz) cmp <= 1'bx;

  // failure bookkeeping
  localparam int CHECKS = 8;
  localparam int PHASES = 0, TRIAL_CODE = 1, DONE_CYCLE = 2, FINAL_CODE = 3, TRIM_HOLD = 4,
      HANDOVER = 5, FINISH = 6, RESTART = 7;
  string check_name[CHECKS] = '{"phases", "trial_code", "done_cycle", "final_code", "trim_hold",
                                "handover", "finish", "restart"};
  bit failed[CHECKS];
  integer failures = 0;
  integer checks = 0;
  integer cases = 0;

  task automatic fail(input int check, input int since, input string detail);
    if (!failed[check]) begin
      failed[check] = 1'b1;
      failures = failures + 1;
      $display("FAIL case %0d %s: corner %0d, cycle %0d after bias_ok: %s", case_id,
               check_name[check], corner, since, detail);
    end
  endtask

  // Draw the host controls from a 16-bit LFSR, which a zero seed holds low
  logic [15:0] host_lfsr;

  task automatic step_host();
    host_lfsr = {host_lfsr[14:0], host_lfsr[15] ^ host_lfsr[13] ^ host_lfsr[12] ^ host_lfsr[10]};
    {host_rst, host_gsw, host_inj} = host_lfsr[2:0];
  endtask

  // Keep the decided bits and set the bit under test of trial t
  function automatic logic [4:0] trial_code(input int t);
    logic [4:0] decided;
    decided = 5'(expected_code) & ~((5'b00001 << (5 - t)) - 5'd1);
    return decided | (5'b00001 << (4 - t));
  endfunction

  // Compare every output with the phase of the search
  task automatic check_outputs(input int since, input bit in_reset, input bit restarted,
                               inout logic [4:0] done_trim);
    logic [4:0] want_trim;
    logic want_rst, want_gsw, want_inj, want_caz, want_cclk;
    int cycle;

    if (in_reset || since < FIRST_TRIAL) begin
      want_trim = '0;
      {want_rst, want_gsw, want_inj, want_caz, want_cclk} = 5'b11010;
    end else if (since < DONE_AT) begin
      cycle = (since - FIRST_TRIAL) % TRIAL_CYCLES;
      want_trim = trial_code((since - FIRST_TRIAL) / TRIAL_CYCLES);
      want_rst = cycle < dut.RST_OFF;
      want_gsw = cycle < dut.GSW_OFF;
      want_inj = cycle >= dut.INJ_ON;
      want_caz = cycle < dut.CAZ_OFF;
      want_cclk = cycle == dut.CCLK_ON;
    end

    // cal_done stays low until its cycle and high after it
    if (cal_done !== (since >= DONE_AT && !in_reset))
      fail(DONE_CYCLE, since, $sformatf("cal_done %b", cal_done));

    // a restart returns every output to its reset value and the search to its first trial
    if (in_reset && restarted && {trim, rst, gsw, inj, caz, cclk, cal_done} !== 11'b00000_11010_0)
      fail(RESTART, since, $sformatf("outputs %b %b%b%b%b%b %b while rst_n is low", trim, rst, gsw,
                                     inj, caz, cclk, cal_done));
    if (!in_reset && restarted && since == FIRST_TRIAL && {trim, rst, caz} !== 7'b10000_11)
      fail(RESTART, since, $sformatf("trim %b rst %b caz %b at the first trial after rst_n", trim, rst,
                                     caz));

    if (in_reset || since < DONE_AT) begin
      if ({rst, gsw, inj, caz, cclk} !== {want_rst, want_gsw, want_inj, want_caz, want_cclk})
        fail(PHASES, since, $sformatf("rst gsw inj caz cclk %b%b%b%b%b, expected %b%b%b%b%b", rst,
                                      gsw, inj, caz, cclk, want_rst, want_gsw, want_inj, want_caz,
                                      want_cclk));
      if (trim !== want_trim)
        fail(TRIAL_CODE, since, $sformatf("trim %b, expected %b", trim, want_trim));
    end else begin
      if (since == DONE_AT) begin
        done_trim = trim;
        if (trim !== 5'(expected_code))
          fail(FINAL_CODE, since, $sformatf("trim %0d, expected %0d", trim, expected_code));
      end else if (trim !== done_trim) begin
        fail(TRIM_HOLD, since, $sformatf("trim %b after %b", trim, done_trim));
      end

      if ({rst, gsw, inj, caz, cclk} !== {host_rst, host_gsw, host_inj, 2'b00})
        fail(HANDOVER, since, $sformatf("rst gsw inj caz cclk %b%b%b%b%b with host %b%b%b", rst, gsw,
                                        inj, caz, cclk, host_rst, host_gsw, host_inj));
    end
  endtask

  // Run one case from reset to well after cal_done, from and to a drive point
  task automatic run_case();
    int  since = -1;
    int  cycles = 0;
    int  low_left = RESET_CYCLES;
    int  released_at = -1;
    bit  restarted = 1'b0;
    bit  pulsed = 1'b0;
    logic [4:0] done_trim = 'x;

    for (int check = 0; check < CHECKS; check++) failed[check] = 1'b0;
    checks = checks + (reset_cycle >= 0 ? CHECKS : CHECKS - 1);
    host_lfsr = 16'(host_seed);

    rst_n = 1'b0;
    bias_ok = 1'b0;
    step_host();

    while (since < DONE_AT + AFTER_DONE && cycles < CASE_LIMIT) begin
      #(CHECK_AT - DRIVE_AT);
      check_outputs(since, !rst_n, restarted, done_trim);

      // count edges from the first one that samples bias_ok high
      @(posedge clk);
      cycles = cycles + 1;
      if (!rst_n) since = -1;
      else if (since >= 0 || bias_ok) since = since + 1;

      #(DRIVE_AT);
      step_host();
      if (!rst_n) begin
        low_left = low_left - 1;
        if (low_left == 0) begin
          rst_n = 1'b1;
          released_at = cycles;
        end
      end else if (!pulsed && reset_cycle >= 0 && since == reset_cycle) begin
        rst_n = 1'b0;
        low_left = RESET_CYCLES;
        pulsed = 1'b1;
        restarted = 1'b1;
      end
      if (rst_n && !restarted && cycles - released_at >= bias_delay) bias_ok = 1'b1;
    end

    if (since < DONE_AT + AFTER_DONE)
      fail(FINISH, since, $sformatf("still running after %0d cycles", cycles));
  endtask

  // Read the case table and run every case
  initial begin
    string path;
    reg [8*1024-1:0] comment;
    integer case_file;
    integer field;
    integer got;
    integer mark;

    rst_n = 1'b0;
    bias_ok = 1'b0;
    {host_rst, host_gsw, host_inj} = 3'b000;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no case table: pass +cases=PATH");
      $finish(0);
    end
    case_file = $fopen(path, "r");
    if (case_file == 0) begin
      $display("ERROR cannot open case table %s", path);
      $finish(0);
    end

    // Start every case at the drive point of a cycle
    @(posedge clk);
    #(DRIVE_AT);
    forever begin
      // skip comment lines
      mark = $fgetc(case_file);
      while (mark == "#") begin
        got = $fgets(comment, case_file);
        mark = $fgetc(case_file);
      end
      if (mark == -1) break;
      got = $ungetc(mark, case_file);

      got = $fscanf(case_file, " %d %d", case_id, corner);
      if (got == -1) break;
      if (got != 2) begin
        $display("ERROR case table line after case %0d is unreadable", case_id);
        $finish(0);
      end
      for (field = 0; field < 32; field = field + 1) got += $fscanf(case_file, " %d", step_nv[field]);
      got += $fscanf(case_file, " %d %d %d %d %d %d %d\n", reference_nv, offset_nv, drift_nv,
                     bias_delay, reset_cycle, host_seed, expected_code);
      if (got != 2 + 32 + 7) begin
        $display("ERROR case %0d has %0d of %0d fields", case_id, got, 2 + 32 + 7);
        $finish(0);
      end

      run_case();
      cases = cases + 1;
      if (cases % 50 == 0) $display("progress: %0d cases run, %0d failures", cases, failures);
    end

    $fclose(case_file);
    $display("SUMMARY cases %0d checks %0d failures %0d", cases, checks, failures);
    $finish(0);
  end

endmodule
