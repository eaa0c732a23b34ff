`timescale 1ns / 1ps

module edge_calibration #(
  parameter logic [5:0] BALANCE_CODE = 6'd32,
  parameter logic [5:0] DUTY_CODE = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       calibrating,
  input  logic       tracking,
  input  logic       line_early,
  input  logic       front_early,
  input  logic       balance_override,
  input  logic [5:0] manual_balance,
  input  logic       duty_override,
  input  logic [5:0] manual_duty,
  output logic [5:0] balance,
  output logic [5:0] duty,
  output logic       done,
  output logic       failed,
  output logic       balance_end,
  output logic       duty_end
);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SEARCH = 2'd1,
    DITHER = 2'd2,
    SETTLED = 2'd3
  } mode_t;

  // A window after a code change waits two cycles for the synchroniser and one for the arbiters'
  // filters before its three samples. In lock a window runs every 64 cycles.
  localparam logic [5:0] CHANGED_WINDOW = 6'd5;
  localparam logic [5:0] STEADY_WINDOW = 6'd2;
  localparam logic [5:0] TRACKING_WINDOW = 6'd63;

  mode_t      mode;
  logic [5:0] timer;
  logic [5:0] window_end;
  logic [2:0] bit_index;
  logic       begin_search;
  logic       sample;
  logic       decide;
  logic       searching;
  logic       balance_settled;
  logic       duty_settled;
  logic       balance_stepped;
  logic       duty_stepped;
  logic       balance_at_end;
  logic       duty_at_end;

  assign begin_search = mode == IDLE && calibrating;
  assign searching = mode == SEARCH;
  assign sample = mode != IDLE && (timer + 6'd2 == window_end || timer + 6'd1 == window_end);
  assign decide = mode != IDLE && timer == window_end;
  assign balance_at_end = balance == 6'd0 || balance == 6'd63;
  assign duty_at_end = duty == 6'd0 || duty == 6'd63;
  assign done = mode == SETTLED;
  assign failed = balance_end || duty_end;

  edge_code #(.RESET_CODE(BALANCE_CODE)) line_balance (
    .clk(clk),
    .rst_n(rst_n),
    .begin_search(begin_search),
    .searching(searching),
    .bit_index(bit_index),
    .sample(sample),
    .decide(decide),
    .early(line_early),
    .override(balance_override),
    .manual_code(manual_balance),
    .code(balance),
    .settled(balance_settled),
    .stepped(balance_stepped)
  );

  edge_code #(.RESET_CODE(DUTY_CODE)) front_duty (
    .clk(clk),
    .rst_n(rst_n),
    .begin_search(begin_search),
    .searching(searching),
    .bit_index(bit_index),
    .sample(sample),
    .decide(decide),
    .early(front_early),
    .override(duty_override),
    .manual_code(manual_duty),
    .code(duty),
    .settled(duty_settled),
    .stepped(duty_stepped)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= IDLE;
      timer <= 6'd0;
      window_end <= CHANGED_WINDOW;
      bit_index <= 3'd5;
      balance_end <= 1'b0;
      duty_end <= 1'b0;
    end else if (!calibrating && !tracking) begin
      // the end flags stay readable after a failure
      mode <= IDLE;
      timer <= 6'd0;
    end else if (begin_search) begin
      mode <= SEARCH;
      timer <= 6'd0;
      window_end <= CHANGED_WINDOW;
      bit_index <= 3'd5;
      balance_end <= 1'b0;
      duty_end <= 1'b0;
    end else if (!decide) begin
      timer <= timer + 6'd1;
    end else begin
      timer <= 6'd0;
      case (mode)
        SEARCH: begin
          window_end <= CHANGED_WINDOW;
          if (bit_index == 3'd0) begin
            mode <= DITHER;
          end else begin
            bit_index <= bit_index - 3'd1;
          end
        end
        DITHER: begin
          window_end <= balance_stepped || duty_stepped ? CHANGED_WINDOW : STEADY_WINDOW;
          if (balance_settled && duty_settled) begin
            // a code left at either end of its range is a failure
            mode <= SETTLED;
            window_end <= TRACKING_WINDOW;
            balance_end <= balance_at_end && !balance_override;
            duty_end <= duty_at_end && !duty_override;
          end
        end
        default: begin
          window_end <= TRACKING_WINDOW;
        end
      endcase
    end
  end

endmodule
