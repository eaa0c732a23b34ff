`timescale 1ns / 1ps

module edge_calibration #(
  parameter logic [5:0] BALANCE_CODE = 6'd32,
  parameter logic [6:0] DUTY_CODE = 7'd64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       calibrating,
  input  logic       tracking,
  input  logic       line_early,
  input  logic       front_early,
  input  logic [4:0] ratio,
  input  logic       balance_override,
  input  logic [5:0] manual_balance,
  input  logic       duty_override,
  input  logic [6:0] manual_duty,
  output logic [5:0] balance,
  output logic [6:0] duty,
  output logic       done,
  output logic       failed,
  output logic       balance_end,
  output logic       duty_end
);

  typedef enum logic [2:0] {
    IDLE     = 3'd0,
    COARSE   = 3'd1,
    PLACE    = 3'd2,
    NARROWED = 3'd3,
    HANDOVER = 3'd4,
    DITHER   = 3'd5,
    SETTLED  = 3'd6
  } mode_t;

  // A window after a code change waits two cycles for the synchroniser before its three samples,
  // because the codes act and the arbiters decide within two reference cycles of the change. In
  // lock a window runs every 64 cycles.
  localparam logic [5:0] CHANGED_WINDOW = 6'd4;
  localparam logic [5:0] STEADY_WINDOW = 6'd2;
  localparam logic [5:0] TRACKING_WINDOW = 6'd63;
  localparam logic [2:0] COARSE_STEPS = 3'd6;
  localparam logic [2:0] NARROWED_STEPS = 3'd5;
  localparam int         BALANCE_NARROWED_BITS = 3;
  localparam int         DUTY_NARROWED_BITS = 6;

  mode_t             mode;
  logic [5:0]        timer;
  logic [5:0]        window_end;
  logic [2:0]        step;
  logic [5:0]        reference;
  logic              begin_coarse;
  logic              begin_narrowed;
  logic              searching;
  logic              feeding;
  logic              sample;
  logic              decide;
  logic              balance_active;
  logic              balance_settled;
  logic              duty_settled;
  logic              balance_stepped;
  logic              duty_stepped;
  logic [6:0]        duty_code;
  logic signed [6:0] balance_moved;
  logic signed [12:0] feed_product;
  logic signed [8:0] feed;
  logic signed [8:0] duty_fed;

  assign begin_coarse = mode == IDLE && calibrating;
  assign begin_narrowed = mode == PLACE;
  assign searching = mode == COARSE || mode == NARROWED;
  assign feeding = searching || mode == PLACE || mode == HANDOVER;
  assign sample = searching || mode == DITHER || mode == SETTLED ? timer + 6'd2 == window_end || timer + 6'd1 == window_end : 1'b0;
  assign decide = (searching || mode == DITHER || mode == SETTLED) && timer == window_end;
  assign done = mode == SETTLED;
  assign failed = balance_end || duty_end;

  // The balance runs its bits in the last windows of each pass, after the duty's first decisions.
  assign balance_active = mode == COARSE ? step <= 3'd5 : step <= 3'd2;

  // The duty follows each balance trial by the feed-forward ratio, in sixteenths of a duty step
  // for two balance steps, so that the front arbiter stays near its null while the balance moves.
  assign balance_moved = $signed({1'b0, balance}) - $signed({1'b0, reference});
  assign feed_product = balance_moved * $signed({1'b0, ratio});
  assign feed = feeding && !duty_override ? 9'((feed_product + 13'sd8) >>> 4) : 9'sd0;
  assign duty_fed = $signed({2'b00, duty_code}) - feed;
  assign duty = duty_fed < 9'sd0 ? 7'd0 : duty_fed > 9'sd127 ? 7'd127 : duty_fed[6:0];

  edge_code #(.WIDTH(6), .NARROWED_BITS(BALANCE_NARROWED_BITS), .RESET_CODE(BALANCE_CODE)) line_balance (
    .clk(clk),
    .rst_n(rst_n),
    .begin_coarse(begin_coarse),
    .begin_narrowed(begin_narrowed),
    .active(balance_active),
    .searching(searching),
    .bit_index(step),
    .sample(sample),
    .decide(decide),
    .early(line_early),
    .absorb(1'b0),
    .absorbed_code(balance),
    .override(balance_override),
    .manual_code(manual_balance),
    .code(balance),
    .settled(balance_settled),
    .stepped(balance_stepped)
  );

  edge_code #(.WIDTH(7), .NARROWED_BITS(DUTY_NARROWED_BITS), .RESET_CODE(DUTY_CODE)) front_duty (
    .clk(clk),
    .rst_n(rst_n),
    .begin_coarse(begin_coarse),
    .begin_narrowed(begin_narrowed),
    .active(1'b1),
    .searching(searching),
    .bit_index(step),
    .sample(sample),
    .decide(decide),
    .early(front_early),
    .absorb(mode == HANDOVER),
    .absorbed_code(duty),
    .override(duty_override),
    .manual_code(manual_duty),
    .code(duty_code),
    .settled(duty_settled),
    .stepped(duty_stepped)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= IDLE;
      timer <= 6'd0;
      window_end <= CHANGED_WINDOW;
      step <= COARSE_STEPS;
      reference <= 6'd32;
      balance_end <= 1'b0;
      duty_end <= 1'b0;
    end else if (!calibrating && !tracking) begin
      // the end flags stay readable after a failure
      mode <= IDLE;
      timer <= 6'd0;
    end else if (begin_coarse) begin
      mode <= COARSE;
      timer <= 6'd0;
      window_end <= CHANGED_WINDOW;
      step <= COARSE_STEPS;
      reference <= 6'd32;
      balance_end <= 1'b0;
      duty_end <= 1'b0;
    end else if (mode == PLACE) begin
      mode <= NARROWED;
      timer <= 6'd0;
      step <= NARROWED_STEPS;
      reference <= balance;
    end else if (mode == HANDOVER) begin
      mode <= DITHER;
      timer <= 6'd0;
    end else if (!decide) begin
      timer <= timer + 6'd1;
    end else begin
      timer <= 6'd0;
      case (mode)
        COARSE, NARROWED: begin
          window_end <= CHANGED_WINDOW;
          if (step != 3'd0) begin
            step <= step - 3'd1;
          end else if (mode == COARSE) begin
            mode <= PLACE;
          end else begin
            mode <= HANDOVER;
          end
        end
        DITHER: begin
          window_end <= balance_stepped || duty_stepped ? CHANGED_WINDOW : STEADY_WINDOW;
          if (balance_settled && duty_settled) begin
            // a code left at either end of its range is a failure
            mode <= SETTLED;
            window_end <= TRACKING_WINDOW;
            balance_end <= (balance == 6'd0 || balance == 6'd63) && !balance_override;
            duty_end <= (duty == 7'd0 || duty == 7'd127) && !duty_override;
          end
        end
        default: begin
          window_end <= TRACKING_WINDOW;
        end
      endcase
    end
  end

endmodule
