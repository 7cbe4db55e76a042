// CINTA start-up calibration
`timescale 1ns / 1ns

// A trial gives the step 46 cycles from inj to cclk and the pedestal 10 cycles from rst to caz.
// cclk leads the decision by the comparator's resolution and the two synchroniser edges.
module cinta_cal #(
    parameter int GSW_OFF = 2,
    parameter int RST_OFF = 3,
    parameter int CAZ_OFF = 13,
    parameter int INJ_ON = 14,
    parameter int CCLK_ON = 60,
    parameter int DECIDE = 63
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    input  logic       host_rst,
    input  logic       host_gsw,
    input  logic       host_inj,
    input  logic       host_trim_en,
    input  logic [4:0] host_trim,
    output logic [4:0] trim,
    output logic       rst,
    output logic       gsw,
    output logic       inj,
    output logic       caz,
    output logic       cclk,
    output logic       boost,
    output logic       cal_done,
    output logic       cal_sat
);

  typedef enum logic [1:0] {
    WAIT_BIAS,
    TRIAL,
    DONE
  } state_t;

  state_t     state;
  logic       gclk;
  logic [1:0] bias_sync;
  logic [1:0] bias_seen;
  logic [1:0] cmp_sync;
  logic [5:0] cycle;
  logic [2:0] bit_index;
  logic [4:0] code;
  logic       trial_rst;
  logic       trial_gsw;
  logic       trial_inj;
  logic       trial_caz;
  logic       trial_cclk;
  logic [4:0] code_q;
  logic       rst_q;
  logic       gsw_q;
  logic       inj_q;

  // Stop every flip-flop's clock once the code is latched; rst_n clears cal_done and restarts it.
  // The kit's gate latches its enable while clk is low, so gclk has no short pulse.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(!cal_done),
      .GCLK(gclk)
  );

  // Resynchronise the analog inputs
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      bias_sync <= '0;
      bias_seen <= '0;
      cmp_sync  <= '0;
    end else begin
      bias_sync <= {bias_sync[0], bias_ok};
      bias_seen <= {bias_seen[0], bias_sync[1]};
      cmp_sync  <= {cmp_sync[0], cmp};
    end
  end

  // A search starts only on bias_ok seen high at three edges in a row, so a pulse shorter than
  // two clock cycles never starts one.
  logic bias_held;
  assign bias_held = bias_sync[1] && bias_seen == 2'b11;

  // Step the search one trial at a time
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT_BIAS;
      cycle     <= '0;
      bit_index <= 3'd4;
      code      <= 5'b10000;
    end else begin
      case (state)
        WAIT_BIAS: begin
          if (bias_held) state <= TRIAL;
        end

        TRIAL: begin
          if (cycle == 6'(DECIDE)) begin
            cycle <= '0;

            // A set comparator output means the step already exceeds the reference
            if (cmp_sync[1]) code[bit_index] <= 1'b0;

            if (bit_index == 3'd0) begin
              state <= DONE;
            end else begin
              bit_index <= bit_index - 3'd1;
              code[bit_index-3'd1] <= 1'b1;
            end
          end else begin
            cycle <= cycle + 6'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // Decode the trial phases
  always_comb begin
    trial_rst  = cycle < 6'(RST_OFF);
    trial_gsw  = cycle < 6'(GSW_OFF);
    trial_caz  = cycle < 6'(CAZ_OFF);
    trial_inj  = cycle >= 6'(INJ_ON);
    trial_cclk = cycle == 6'(CCLK_ON);
  end

  // Register the outputs so that no decode glitch reaches the switches
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      code_q   <= '0;
      rst_q    <= 1'b1;
      gsw_q    <= 1'b1;
      inj_q    <= 1'b0;
      caz      <= 1'b1;
      cclk     <= 1'b0;
      boost    <= 1'b0;
      cal_done <= 1'b0;
      cal_sat  <= 1'b0;
    end else if (state == TRIAL) begin
      code_q <= code;
      rst_q  <= trial_rst;
      gsw_q  <= trial_gsw;
      inj_q  <= trial_inj;
      caz    <= trial_caz;
      cclk   <= trial_cclk;
      boost  <= 1'b1;
    end else if (state == DONE) begin
      code_q   <= code;
      caz      <= 1'b0;
      cclk     <= 1'b0;
      boost    <= 1'b0;
      cal_done <= 1'b1;
      // A search that ends at either end of the range has found no code that matches
      cal_sat  <= code == 5'd0 || code == 5'd31;
    end
  end

`ifndef SYNTHESIS
  // An unknown decision input or bias_ok would read as low where it is used
  always @(posedge gclk) begin
    if (rst_n === 1'b1 && state == WAIT_BIAS)
      // Icarus 13 reads $isunknown of a concatenation with a bit-select as unknown, so each signal is tested alone
      assert (!$isunknown(bias_sync[1]) && !$isunknown(bias_seen))
      else $display("ASSERT %m: bias_ok unknown while waiting for it");
    if (rst_n === 1'b1 && state == TRIAL && cycle == 6'(DECIDE))
      assert (!$isunknown(cmp_sync[1]))
      else $display("ASSERT %m: cmp unknown at the decision");
  end
`endif

  // Hand the integrator to the host once calibrated; the host may replace the code after that
  assign trim = cal_done && host_trim_en ? host_trim : code_q;
  assign rst  = cal_done ? host_rst : rst_q;
  assign gsw  = cal_done ? host_gsw : gsw_q;
  assign inj  = cal_done ? host_inj : inj_q;

endmodule
