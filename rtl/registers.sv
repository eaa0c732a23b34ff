`timescale 1ns / 1ps

module registers #(
  parameter logic [31:0] TRIM_TABLE = 32'h0000_0000,
  parameter logic [5:0]  BALANCE_CODE = 6'd32,
  parameter logic [6:0]  DUTY_CODE = 7'd64,
  parameter logic [4:0]  RATIO = 5'd24
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  input  logic [2:0]  state_code,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        too_slow,
  input  logic        rate_fail,
  input  logic [2:0]  band,
  input  logic [3:0]  trim,
  input  logic        lost,
  input  logic        drift,
  input  logic        moved,
  input  logic        sequencer_running,
  input  logic [5:0]  balance,
  input  logic [6:0]  duty,
  input  logic        balance_end,
  input  logic        duty_end,
  output logic        enable,
  output logic        restart,
  output logic        manual,
  output logic [2:0]  manual_band,
  output logic [3:0]  manual_trim,
  output logic [31:0] trim_table,
  output logic [7:0]  hold_count,
  output logic [7:0]  settle_count,
  output logic [7:0]  lock_count,
  output logic [7:0]  loss_count,
  output logic        balance_override,
  output logic [5:0]  manual_balance,
  output logic        duty_override,
  output logic [6:0]  manual_duty,
  output logic [4:0]  ratio
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] MANUAL = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] SETTING = 4'h3;
  localparam logic [3:0] HOLD_COUNT = 4'h4;
  localparam logic [3:0] SETTLE_COUNT = 4'h5;
  localparam logic [3:0] LOCK_COUNT = 4'h6;
  localparam logic [3:0] LOSS_COUNT = 4'h7;
  localparam logic [3:0] LOSS_EVENTS = 4'h8;
  localparam logic [3:0] EVENTS = 4'h9;
  localparam logic [3:0] BALANCE = 4'ha;
  localparam logic [3:0] DUTY = 4'hb;
  localparam logic [3:0] TABLE_01 = 4'hc;
  localparam logic [3:0] TABLE_23 = 4'hd;
  localparam logic [3:0] TABLE_45 = 4'he;
  localparam logic [3:0] TABLE_67 = 4'hf;

  logic       lost_sticky;
  logic       drift_sticky;
  logic       moved_sticky;
  logic       gap_sticky;
  logic       started;
  logic [7:0] loss_events;
  logic [7:0] table_01;
  logic [7:0] table_23;
  logic [7:0] table_45;
  logic [7:0] table_67;

  assign {table_67, table_45, table_23, table_01} = trim_table;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b1;
      restart <= 1'b0;
      manual <= 1'b0;
      manual_band <= 3'd0;
      manual_trim <= 4'd8;
      trim_table <= TRIM_TABLE;
      hold_count <= 8'd2;
      settle_count <= 8'd12;
      lock_count <= 8'd8;
      loss_count <= 8'd4;
      lost_sticky <= 1'b0;
      drift_sticky <= 1'b0;
      moved_sticky <= 1'b0;
      gap_sticky <= 1'b0;
      started <= 1'b0;
      loss_events <= 8'd0;
      balance_override <= 1'b0;
      manual_balance <= BALANCE_CODE;
      duty_override <= 1'b0;
      manual_duty <= DUTY_CODE;
      ratio <= RATIO;
    end else begin
      restart <= reg_we && reg_addr == CONTROL && reg_wdata[1];

      // loss record
      if (lost) begin
        lost_sticky <= 1'b1;
      end else if (reg_we && reg_addr == STATUS && reg_wdata[4]) begin
        lost_sticky <= 1'b0;
      end

      if (lost) begin
        if (loss_events != 8'hff) begin
          loss_events <= loss_events + 8'd1;
        end
      end else if (reg_we && reg_addr == LOSS_EVENTS) begin
        loss_events <= 8'd0;
      end

      // events in lock
      if (drift) begin
        drift_sticky <= 1'b1;
      end else if (reg_we && reg_addr == EVENTS && reg_wdata[0]) begin
        drift_sticky <= 1'b0;
      end

      if (moved) begin
        moved_sticky <= 1'b1;
      end else if (reg_we && reg_addr == EVENTS && reg_wdata[1]) begin
        moved_sticky <= 1'b0;
      end

      // A sequencer reset counts as a gap only after the sequencer has run, because ref_ok rises
      // after rst_n at power-up.
      if (sequencer_running) begin
        started <= 1'b1;
      end

      if (started && !sequencer_running) begin
        gap_sticky <= 1'b1;
      end else if (reg_we && reg_addr == EVENTS && reg_wdata[2]) begin
        gap_sticky <= 1'b0;
      end

      // bus writes
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            enable <= reg_wdata[0];
            manual <= reg_wdata[2];
            ratio <= reg_wdata[7:3];
          end
          MANUAL: begin
            manual_band <= reg_wdata[2:0];
            manual_trim <= reg_wdata[7:4];
          end
          HOLD_COUNT: hold_count <= reg_wdata;
          SETTLE_COUNT: settle_count <= reg_wdata;
          LOCK_COUNT: lock_count <= reg_wdata;
          LOSS_COUNT: loss_count <= reg_wdata;
          BALANCE: begin
            manual_balance <= reg_wdata[5:0];
            balance_override <= reg_wdata[7];
          end
          DUTY: begin
            manual_duty <= reg_wdata[6:0];
            duty_override <= reg_wdata[7];
          end
          TABLE_01: trim_table[7:0] <= reg_wdata;
          TABLE_23: trim_table[15:8] <= reg_wdata;
          TABLE_45: trim_table[23:16] <= reg_wdata;
          TABLE_67: trim_table[31:24] <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      CONTROL: reg_rdata = {ratio, manual, 1'b0, enable};
      MANUAL: reg_rdata = {manual_trim, 1'b0, manual_band};
      STATUS: reg_rdata = {rate_fail, too_slow, cal_fail, lost_sticky, locked, state_code};
      SETTING: reg_rdata = {trim, 1'b0, band};
      HOLD_COUNT: reg_rdata = hold_count;
      SETTLE_COUNT: reg_rdata = settle_count;
      LOCK_COUNT: reg_rdata = lock_count;
      LOSS_COUNT: reg_rdata = loss_count;
      LOSS_EVENTS: reg_rdata = loss_events;
      EVENTS: reg_rdata = {3'd0, duty_end, balance_end, gap_sticky, moved_sticky, drift_sticky};
      BALANCE: reg_rdata = {balance_override, 1'b0, balance};
      DUTY: reg_rdata = {duty_override, duty};
      TABLE_01: reg_rdata = table_01;
      TABLE_23: reg_rdata = table_23;
      TABLE_45: reg_rdata = table_45;
      TABLE_67: reg_rdata = table_67;
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
