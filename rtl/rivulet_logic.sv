`timescale 1ns / 1ps

module rivulet_logic #(
  parameter logic [31:0] TRIM_TABLE = 32'h7677_7788,
  parameter logic [5:0]  BALANCE_CODE = 6'd39,
  parameter logic [6:0]  DUTY_CODE = 7'd67,
  parameter logic [4:0]  RATIO = 5'd24
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       s11,
  input  logic       s15,
  input  logic       s17,
  input  logic       ref_ok,
  input  logic       ref_fast,
  input  logic       d_line,
  input  logic       d_front,
  output logic [2:0] band,
  output logic [3:0] trim,
  output logic       hold,
  output logic       wide,
  output logic       en,
  output logic [5:0] balance,
  output logic [6:0] duty,
  output logic       clk_q,
  output logic       locked,
  output logic       cal_fail,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  logic        reset_n;
  logic        reference_reset_n;
  logic        logic_reset_n;
  logic        register_reset_n;
  logic        sequencer_running;
  logic [1:0]  divider;
  logic        low;
  logic        high;
  logic [2:0]  pattern;
  logic        fast;
  logic [2:0]  reference_pattern;
  logic [5:0]  slip_history;
  logic        slip_stretched;
  logic        slip;

  logic        enable;
  logic        restart;
  logic        manual;
  logic [2:0]  manual_band;
  logic [3:0]  manual_trim;
  logic [31:0] trim_table;
  logic [7:0]  hold_count;
  logic [7:0]  settle_count;
  logic [7:0]  lock_count;
  logic [7:0]  loss_count;
  logic        too_slow;
  logic        rate_fail;
  logic [2:0]  state_code;
  logic        lost;
  logic        drift;
  logic        moved;
  logic        line_early;
  logic        front_early;
  logic        calibrating;
  logic        edges_tracking;
  logic        edges_done;
  logic        edges_failed;
  logic        balance_end;
  logic        duty_end;
  logic        balance_override;
  logic [5:0]  manual_balance;
  logic        duty_override;
  logic [6:0]  manual_duty;
  logic [4:0]  ratio;

  assign reset_n = rst_n && ref_ok;

  // divide by four
  reset_synchroniser reference_reset (
    .clk(clk_ref),
    .rst_n(reset_n),
    .synchronised_n(reference_reset_n)
  );

  always_ff @(posedge clk_ref or negedge reference_reset_n) begin
    if (!reference_reset_n) begin
      divider <= 2'd0;
    end else begin
      divider <= divider + 2'd1;
    end
  end

  // The divided clock leaves through a kit buffer in synthesis, because the clock tree builder
  // fails on a generated clock defined at the divider's own register output.
`ifdef SYNTHESIS
  sg13g2_buf_4 clock_q_buffer (
    .A(divider[1]),
    .X(clk_q)
  );
`else
  assign clk_q = divider[1];
`endif

  reset_synchroniser logic_reset (
    .clk(clk_q),
    .rst_n(reference_reset_n),
    .synchronised_n(logic_reset_n)
  );

  always_ff @(posedge clk_q or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      sequencer_running <= 1'b0;
    end else begin
      sequencer_running <= 1'b1;
    end
  end

  // The register block leaves reset on a reference edge while the divider is still held, so
  // clk_q has no edge near the release, and ref_ok never resets it.
  reset_synchroniser register_reset (
    .clk(clk_ref),
    .rst_n(rst_n),
    .synchronised_n(register_reset_n)
  );

  // A rate switch in lock can break the lock pattern for fewer reference cycles than a logic
  // cycle lasts, so the pattern is also watched on clk_ref and each break is stretched over six
  // reference cycles, longer than a logic cycle, before it crosses to clk_q.
  synchroniser #(.WIDTH(3)) reference_flags (
    .clk(clk_ref),
    .rst_n(reference_reset_n),
    .d({s11, s15, s17}),
    .q(reference_pattern)
  );

  always_ff @(posedge clk_ref or negedge reference_reset_n) begin
    if (!reference_reset_n) begin
      slip_history <= 6'd0;
      slip_stretched <= 1'b0;
    end else begin
      slip_history <= {slip_history[4:0], reference_pattern != 3'b110};
      slip_stretched <= |slip_history;
    end
  end

  // macro flags
  synchroniser #(.WIDTH(9)) flags (
    .clk(clk_q),
    .rst_n(logic_reset_n),
    .d({vc_lo, vc_hi, s11, s15, s17, ref_fast, slip_stretched, d_line, d_front}),
    .q({low, high, pattern, fast, slip, line_early, front_early})
  );

  sequencer control (
    .clk(clk_q),
    .rst_n(logic_reset_n),
    .enable(enable),
    .restart(restart),
    .manual(manual),
    .manual_band(manual_band),
    .manual_trim(manual_trim),
    .trim_table(trim_table),
    .hold_count(hold_count),
    .settle_count(settle_count),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .low(low),
    .high(high),
    .pattern(pattern),
    .fast(fast),
    .slip(slip),
    .edges_done(edges_done),
    .edges_failed(edges_failed),
    .band(band),
    .trim(trim),
    .hold(hold),
    .wide(wide),
    .locked(locked),
    .calibrating(calibrating),
    .edges_tracking(edges_tracking),
    .cal_fail(cal_fail),
    .too_slow(too_slow),
    .rate_fail(rate_fail),
    .state_code(state_code),
    .lost(lost),
    .drift(drift),
    .moved(moved)
  );

  edge_calibration #(.BALANCE_CODE(BALANCE_CODE), .DUTY_CODE(DUTY_CODE)) edges (
    .clk(clk_q),
    .rst_n(logic_reset_n),
    .calibrating(calibrating),
    .tracking(edges_tracking),
    .line_early(line_early),
    .front_early(front_early),
    .ratio(ratio),
    .balance_override(balance_override),
    .manual_balance(manual_balance),
    .duty_override(duty_override),
    .manual_duty(manual_duty),
    .balance(balance),
    .duty(duty),
    .done(edges_done),
    .failed(edges_failed),
    .balance_end(balance_end),
    .duty_end(duty_end)
  );

  registers #(.TRIM_TABLE(TRIM_TABLE), .BALANCE_CODE(BALANCE_CODE), .DUTY_CODE(DUTY_CODE), .RATIO(RATIO)) bus (
    .clk(clk_q),
    .rst_n(register_reset_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .state_code(state_code),
    .locked(locked),
    .cal_fail(cal_fail),
    .too_slow(too_slow),
    .rate_fail(rate_fail),
    .band(band),
    .trim(trim),
    .lost(lost),
    .drift(drift),
    .moved(moved),
    .sequencer_running(sequencer_running),
    .balance(balance),
    .duty(duty),
    .balance_end(balance_end),
    .duty_end(duty_end),
    .enable(enable),
    .restart(restart),
    .manual(manual),
    .manual_band(manual_band),
    .manual_trim(manual_trim),
    .trim_table(trim_table),
    .hold_count(hold_count),
    .settle_count(settle_count),
    .lock_count(lock_count),
    .loss_count(loss_count),
    .balance_override(balance_override),
    .manual_balance(manual_balance),
    .duty_override(duty_override),
    .manual_duty(manual_duty),
    .ratio(ratio)
  );

  assign en = enable;

endmodule
