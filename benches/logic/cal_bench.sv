// Calibration logic testbench
`timescale 1ns / 1ps

module cal_bench;

  localparam int PERIOD = 1000;
  localparam int DRIVE_AT = 200;
  localparam int CHECK_AT = 700;
  localparam int RESET_CYCLES = 4;
  localparam int AFTER_DONE = 100;

  // Trial phases, in cycles of a trial. They are held here, not read from the design, so that a
  // wrong design parameter fails the bench.
  localparam int TRIAL_CYCLES = 64;
  localparam int TRIALS = 5;
  localparam int GSW_OFF = 2;
  localparam int RST_OFF = 3;
  localparam int CAZ_OFF = 13;
  localparam int INJ_ON = 14;
  localparam int CCLK_ON = 60;
  localparam int DECIDE = 63;

  // cmp crosses two synchroniser flops, so cclk must rise three edges before the edge that latches the bit
  localparam int CCLK_LEAD = 3;

  // Top of the clock range
  localparam int CLOCK_TOP_KHZ = 1020;
  // Settling time that cclk must wait for after inj, which the trim bench's trim_settle row holds
  localparam int SETTLE_NS = 45000;
  // Fewest cycles from inj to cclk that outlast the settling at the top of the clock range
  localparam int SETTLE_CYCLES = SETTLE_NS * CLOCK_TOP_KHZ / 1_000_000 + 1;

  // Count from the first clock edge that samples bias_ok high: two synchroniser edges, two more
  // that see it held, one to enter the search, and one more for the registered outputs.
  localparam int FIRST_TRIAL = 5;
  localparam int DONE_AT = FIRST_TRIAL + TRIALS * TRIAL_CYCLES;
  localparam int CASE_LIMIT = 4 * RESET_CYCLES + 2000 + 2 * (DONE_AT + AFTER_DONE);

  localparam int CODES = 32;
  localparam int SCALARS_AT = 2 + 2 * CODES;
  localparam int FIELDS = SCALARS_AT + 13;
  // comparator modes
  localparam int MODEL = 0, STUCK_HIGH = 1, STUCK_LOW = 2;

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

  cinta_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // case fields
  integer field[FIELDS];
  integer case_id;
  integer corner;
  integer step_nv[CODES];
  integer tau_ps[CODES];
  integer reference_nv;
  integer offset_nv;
  integer drift_nv;
  integer bias_delay;
  integer reset_cycle;
  integer wait_reset;
  integer glitch_at;
  integer glitch_ns;
  integer cmp_mode;
  integer trim_from;
  integer trim_to;
  integer host_seed;
  integer expected_code;

  // Decide on the part of the step settled since inj rose, and forget it at the next auto-zero
  realtime inj_rise_time = 0.0;
  always @(posedge inj) inj_rise_time = $realtime;

  function automatic real settled_nv();
    if (inj !== 1'b1) return 0.0;
    return step_nv[trim] * (1.0 - $exp(-($realtime - inj_rise_time) * 1000.0 / tau_ps[trim]));
  endfunction

  always @(posedge cclk)
    if (cmp_mode == MODEL) begin
      if ($isunknown(trim)) cmp <= #20 1'bx;
      else cmp <= #20 settled_nv() + drift_nv > reference_nv + offset_nv;
    end
  always @(posedge caz) if (cmp_mode == MODEL) cmp <= 1'bx;

  // Pulse bias_ok for less than two cycles
  event glitch;
  always @(glitch) begin
    bias_ok = 1'b1;
    #(glitch_ns) bias_ok = 1'b0;
  end

  // failure bookkeeping
  localparam int CHECKS = 11;
  localparam int PHASES = 0, TRIAL_CODE = 1, DONE_CYCLE = 2, FINAL_CODE = 3, TRIM_HOLD = 4,
      HANDOVER = 5, FINISH = 6, RESTART = 7, ORDER = 8, SATURATION = 9, HOST_TRIM = 10;
  string check_name[CHECKS] = '{"phases", "trial_code", "done_cycle", "final_code", "trim_hold",
                                "handover", "finish", "restart", "order", "saturation", "host_trim"};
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
    {host_trim, host_rst, host_gsw, host_inj} = host_lfsr[7:0];
  endtask

  // Keep the decided bits and set the bit under test of trial t
  function automatic logic [4:0] trial_code(input int t);
    logic [4:0] decided;
    decided = 5'(expected_code) & ~((5'b00001 << (5 - t)) - 5'd1);
    return decided | (5'b00001 << (4 - t));
  endfunction

  // Compare every output with the phase table, cycle by cycle
  task automatic check_outputs(input int since, input bit in_reset, input bit restarted,
                               inout bit code_seen);
    logic [4:0] want_trim;
    logic want_rst, want_gsw, want_inj, want_caz, want_cclk, want_boost, want_sat;
    int cycle;

    if (in_reset || since < FIRST_TRIAL) begin
      want_trim = '0;
      {want_rst, want_gsw, want_inj, want_caz, want_cclk, want_boost} = 6'b110100;
    end else if (since < DONE_AT) begin
      cycle = (since - FIRST_TRIAL) % TRIAL_CYCLES;
      want_trim = trial_code((since - FIRST_TRIAL) / TRIAL_CYCLES);
      want_rst = cycle < RST_OFF;
      want_gsw = cycle < GSW_OFF;
      want_inj = cycle >= INJ_ON;
      want_caz = cycle < CAZ_OFF;
      want_cclk = cycle == CCLK_ON;
      want_boost = 1'b1;
    end

    // cal_done stays low until its cycle and high after it
    if (cal_done !== (since >= DONE_AT && !in_reset))
      fail(DONE_CYCLE, since, $sformatf("cal_done %b", cal_done));

    // cal_sat rises with cal_done where the code ends at 0 or 31
    want_sat = !in_reset && since >= DONE_AT && (expected_code == 0 || expected_code == 31);
    if (cal_sat !== want_sat)
      fail(SATURATION, since, $sformatf("cal_sat %b with cal_done %b, code %0d", cal_sat, cal_done,
                                        expected_code));

    // a restart returns every output to its reset value and the search to its first trial
    if (in_reset && restarted && {trim, rst, gsw, inj, caz, cclk, cal_done} !== 11'b00000_11010_0)
      fail(RESTART, since, $sformatf("outputs %b %b%b%b%b%b %b while rst_n is low", trim, rst, gsw,
                                     inj, caz, cclk, cal_done));
    if (!in_reset && restarted && since == FIRST_TRIAL && {trim, rst, caz} !== 7'b10000_11)
      fail(RESTART, since, $sformatf("trim %b rst %b caz %b at the first trial after rst_n", trim, rst,
                                     caz));

    if (in_reset || since < DONE_AT) begin
      if ({rst, gsw, inj, caz, cclk, boost} !== {want_rst, want_gsw, want_inj, want_caz, want_cclk,
                                                 want_boost})
        fail(PHASES, since, $sformatf("rst gsw inj caz cclk boost %b%b%b%b%b%b, expected %b%b%b%b%b%b",
                                      rst, gsw, inj, caz, cclk, boost, want_rst, want_gsw, want_inj,
                                      want_caz, want_cclk, want_boost));
      if (trim !== want_trim)
        fail(TRIAL_CODE, since, $sformatf("trim %b, expected %b with host_trim_en %b", trim,
                                          want_trim, host_trim_en));
    end else begin
      if (host_trim_en) begin
        if (trim !== host_trim)
          fail(HOST_TRIM, since, $sformatf("trim %0d with host_trim %0d", trim, host_trim));
      end else if (!code_seen) begin
        code_seen = 1'b1;
        if (trim !== 5'(expected_code))
          fail(FINAL_CODE, since, $sformatf("trim %0d, expected %0d", trim, expected_code));
      end else if (trim !== 5'(expected_code)) begin
        fail(TRIM_HOLD, since, $sformatf("trim %0d after code %0d", trim, expected_code));
      end

      if ({rst, gsw, inj, caz, cclk, boost} !== {host_rst, host_gsw, host_inj, 3'b000})
        fail(HANDOVER, since, $sformatf("rst gsw inj caz cclk boost %b%b%b%b%b%b with host %b%b%b", rst,
                                        gsw, inj, caz, cclk, boost, host_rst, host_gsw, host_inj));
    end
  endtask

  // Edges of the trial in progress, in cycles after bias_ok, -1 until seen
  int gsw_fall, rst_fall, caz_fall, inj_rise, cclk_rise;
  logic [4:0] last_trim;
  logic last_gsw, last_rst, last_caz, last_inj, last_cclk, last_done;
  bit searching;
  int decisions;

  task automatic clear_edges();
    {gsw_fall, rst_fall, caz_fall, inj_rise, cclk_rise} = {5{-32'sd1}};
  endtask

  // Check the order of one trial's edges when trim or cal_done shows its decision
  task automatic check_order(input int since);
    int decision;

    // trim is registered from the code, so it shows a decision one edge after the edge that latches it
    decision = since - 1;
    if (gsw_fall < 0 || rst_fall < 0 || caz_fall < 0 || inj_rise < 0 || cclk_rise < 0)
      fail(ORDER, since, $sformatf("gsw %0d rst %0d caz %0d inj %0d cclk %0d: an edge is missing",
                                   gsw_fall, rst_fall, caz_fall, inj_rise, cclk_rise));
    else if (!(gsw_fall < rst_fall && rst_fall < caz_fall && caz_fall < inj_rise))
      fail(ORDER, since, $sformatf("gsw %0d rst %0d caz %0d inj %0d: released out of order",
                                   gsw_fall, rst_fall, caz_fall, inj_rise));
    else if (cclk_rise - inj_rise < SETTLE_CYCLES)
      fail(ORDER, since, $sformatf("cclk %0d cycles after inj, %0d needed to settle at %0d kHz",
                                   cclk_rise - inj_rise, SETTLE_CYCLES, CLOCK_TOP_KHZ));
    else if (decision - cclk_rise < CCLK_LEAD)
      fail(ORDER, since, $sformatf("cclk %0d cycles before the decision, %0d needed",
                                   decision - cclk_rise, CCLK_LEAD));
  endtask

  // Follow the outputs' edges from bias_ok to cal_done
  task automatic track_order(input int since, input bit in_reset);
    if (in_reset || since < 0) begin
      searching = 1'b1;
      decisions = -1;
      clear_edges();
    end else if (searching) begin
      if (last_gsw === 1'b1 && gsw === 1'b0 && gsw_fall < 0) gsw_fall = since;
      if (last_rst === 1'b1 && rst === 1'b0 && rst_fall < 0) rst_fall = since;
      if (last_caz === 1'b1 && caz === 1'b0 && caz_fall < 0) caz_fall = since;
      if (last_inj === 1'b0 && inj === 1'b1 && inj_rise < 0) inj_rise = since;
      if (last_cclk === 1'b0 && cclk === 1'b1 && cclk_rise < 0) cclk_rise = since;
      if (trim !== last_trim && decisions < 0 && cal_done !== 1'b1) begin
        // the first trial's code appears as the search starts
        decisions = 0;
        clear_edges();
      end else if (trim !== last_trim || (cal_done === 1'b1 && last_done !== 1'b1)) begin
        check_order(since);
        clear_edges();
        decisions = decisions + 1;
        if (cal_done === 1'b1) begin
          searching = 1'b0;
          if (decisions != TRIALS)
            fail(ORDER, since, $sformatf("cal_done after %0d decisions", decisions));
        end
      end
    end
    {last_trim, last_gsw, last_rst, last_caz, last_inj, last_cclk, last_done} =
        {trim, gsw, rst, caz, inj, cclk, cal_done};
  endtask

  // Run one case from reset to well after cal_done, from and to a drive point
  task automatic run_case();
    int  since = -1;
    int  cycles = 0;
    int  low_left = RESET_CYCLES;
    int  released_at = -1;
    bit  restarted = 1'b0;
    bit  pulsed = 1'b0;
    bit  bias_final = 1'b0;
    bit  code_seen = 1'b0;

    for (int check = 0; check < CHECKS; check++) failed[check] = 1'b0;
    checks = checks + CHECKS - (reset_cycle < 0 && wait_reset < 0) - (trim_to <= DONE_AT);
    host_lfsr = 16'(host_seed);

    rst_n = 1'b0;
    bias_ok = 1'b0;
    host_trim_en = 1'b0;
    if (cmp_mode == STUCK_HIGH) cmp = 1'b1;
    else if (cmp_mode == STUCK_LOW) cmp = 1'b0;
    step_host();

    while (since < DONE_AT + AFTER_DONE && cycles < CASE_LIMIT) begin
      #(CHECK_AT - DRIVE_AT);
      check_outputs(since, !rst_n, restarted, code_seen);
      track_order(since, !rst_n);

      // count edges from the first one that samples bias_ok high for good
      @(posedge clk);
      cycles = cycles + 1;
      if (!rst_n) since = -1;
      else if (since >= 0 || bias_final) since = since + 1;

      #(DRIVE_AT);
      step_host();
      host_trim_en = since >= trim_from && since < trim_to;
      if (!rst_n) begin
        low_left = low_left - 1;
        if (low_left == 0) begin
          rst_n = 1'b1;
          released_at = cycles;
          code_seen = 1'b0;
        end
      end else if (!pulsed && ((reset_cycle >= 0 && since == reset_cycle) ||
                               (wait_reset >= 0 && since < 0 && cycles - released_at == wait_reset))) begin
        rst_n = 1'b0;
        low_left = RESET_CYCLES;
        pulsed = 1'b1;
        restarted = 1'b1;
      end
      if (rst_n && !bias_final && cycles - released_at == glitch_at) ->glitch;
      if (rst_n && !bias_final && cycles - released_at >= bias_delay) begin
        bias_ok = 1'b1;
        bias_final = 1'b1;
      end
    end

    if (since < DONE_AT + AFTER_DONE)
      fail(FINISH, since, $sformatf("still running after %0d cycles", cycles));
  endtask

  // Split a table line into integers, returning their count or -1 for any other character
  function automatic int split_fields(input string line);
    int count = 0;
    bit digits = 1'b0;
    bit negative = 1'b0;
    longint value = 0;
    byte character;

    for (int index = 0; index <= line.len(); index++) begin
      character = index < line.len() ? line[index] : " ";
      if (character >= "0" && character <= "9") begin
        value = value * 10 + (character - "0");
        digits = 1'b1;
        if (value > 32'h7fff_ffff) return -1;
      end else if (character == "-" && !digits && !negative) begin
        negative = 1'b1;
      end else if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (negative && !digits) return -1;
        if (digits) begin
          if (count < FIELDS) field[count] = negative ? -value : value;
          count = count + 1;
        end
        {digits, negative, value} = '0;
      end else begin
        return -1;
      end
    end
    return count;
  endfunction

  // Check the bench's own phase table before any case
  function automatic bit table_in_order();
    table_in_order = 1'b1;
    if (!(0 < GSW_OFF && GSW_OFF < RST_OFF && RST_OFF < CAZ_OFF && CAZ_OFF < INJ_ON)) begin
      $display("ERROR phase table: gsw %0d, rst %0d, caz %0d and inj %0d are not released in order",
               GSW_OFF, RST_OFF, CAZ_OFF, INJ_ON);
      table_in_order = 1'b0;
    end
    if (!(INJ_ON < CCLK_ON && CCLK_ON + CCLK_LEAD <= DECIDE && DECIDE == TRIAL_CYCLES - 1)) begin
      $display("ERROR phase table: cclk at %0d and the decision at %0d of %0d cycles leave no %0d-cycle lead",
               CCLK_ON, DECIDE, TRIAL_CYCLES, CCLK_LEAD);
      table_in_order = 1'b0;
    end
    if (CCLK_ON - INJ_ON < SETTLE_CYCLES) begin
      $display("ERROR phase table: inj to cclk is %0d cycles, %.3f ns at %0d kHz, which does not exceed the %0d ns settling time",
               CCLK_ON - INJ_ON, (CCLK_ON - INJ_ON) * 1.0e6 / CLOCK_TOP_KHZ, CLOCK_TOP_KHZ, SETTLE_NS);
      table_in_order = 1'b0;
    end
  endfunction

  // Read the case table and run every case
  initial begin
    string path;
    string line;
    integer case_file;
    integer got;
    integer line_number;

    rst_n = 1'b0;
    bias_ok = 1'b0;
    cmp_mode = MODEL;
    line_number = 0;
    {host_rst, host_gsw, host_inj, host_trim_en, host_trim} = '0;

    if (!table_in_order()) $finish(0);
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
    while ($fgets(line, case_file) > 0) begin
      line_number = line_number + 1;
      if (line[0] == "#") continue;

      got = split_fields(line);
      if (got == 0) continue;
      if (got < 0) begin
        $display("ERROR case table line %0d holds something other than integers", line_number);
        $finish(0);
      end
      if (got != FIELDS) begin
        $display("ERROR case table line %0d has %0d of %0d fields", line_number, got, FIELDS);
        $finish(0);
      end

      case_id = field[0];
      corner = field[1];
      for (int code = 0; code < CODES; code++) begin
        step_nv[code] = field[2 + code];
        tau_ps[code] = field[2 + CODES + code];
      end
      reference_nv = field[SCALARS_AT];
      offset_nv = field[SCALARS_AT + 1];
      drift_nv = field[SCALARS_AT + 2];
      bias_delay = field[SCALARS_AT + 3];
      reset_cycle = field[SCALARS_AT + 4];
      wait_reset = field[SCALARS_AT + 5];
      glitch_at = field[SCALARS_AT + 6];
      glitch_ns = field[SCALARS_AT + 7];
      cmp_mode = field[SCALARS_AT + 8];
      trim_from = field[SCALARS_AT + 9];
      trim_to = field[SCALARS_AT + 10];
      host_seed = field[SCALARS_AT + 11];
      expected_code = field[SCALARS_AT + 12];
      for (int code = 0; code < CODES; code++)
        if (tau_ps[code] <= 0) begin
          $display("ERROR case %0d: tau %0d ps at code %0d", case_id, tau_ps[code], code);
          $finish(0);
        end
      if (cmp_mode < MODEL || cmp_mode > STUCK_LOW || expected_code < 0 || expected_code > 31 ||
          glitch_ns >= 2 * PERIOD) begin
        $display("ERROR case %0d: cmp mode %0d, code %0d or glitch %0d ns out of range", case_id,
                 cmp_mode, expected_code, glitch_ns);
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
