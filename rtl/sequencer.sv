`timescale 1ns / 1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic        manual,
  input  logic [2:0]  manual_band,
  input  logic [3:0]  manual_trim,
  input  logic [31:0] trim_table,
  input  logic [7:0]  hold_count,
  input  logic [7:0]  settle_count,
  input  logic [7:0]  lock_count,
  input  logic [7:0]  loss_count,
  input  logic        low,
  input  logic        high,
  input  logic [2:0]  pattern,
  input  logic        fast,
  input  logic        slip,
  input  logic        edges_done,
  input  logic        edges_failed,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic        hold,
  output logic        wide,
  output logic        locked,
  output logic        calibrating,
  output logic        edges_tracking,
  output logic        cal_fail,
  output logic        too_slow,
  output logic        rate_fail,
  output logic [2:0]  state_code,
  output logic        lost,
  output logic        drift,
  output logic        moved
);

  // Bit 4 of the state is locked, bit 3 is hold and bit 2 is wide, so all three leave straight
  // from a flip-flop and never glitch while the state changes.
  typedef enum logic [4:0] {
    SETTLE    = 5'b00000,
    CONFIRM   = 5'b00001,
    LOCKING   = 5'b00010,
    CALIBRATE = 5'b00011,
    LOCKED    = 5'b10100,
    CHECK     = 5'b10000,
    OFF       = 5'b01000,
    HOLD      = 5'b01001,
    FAILED    = 5'b01010
  } state_t;

  localparam logic [3:0] SEARCH_TRIM = 4'd15;
  localparam logic [2:0] LOCK_PATTERN = 3'b110;
  localparam logic [2:0] MULTIPLE_PATTERN = 3'b010;
  localparam logic [2:0] FAST_COUNT = 3'd4;
  localparam logic [7:0] CHECK_INTERVAL = 8'd64;

  state_t     state;
  logic [2:0] band_index;
  logic [7:0] timer;
  logic [7:0] good_run;
  logic [7:0] multiple_run;
  logic [2:0] fast_run;
  logic [7:0] since_check;
  logic       broken;
  logic [2:0] wide_history;

  logic in_window;
  logic step;
  logic lock_pattern;
  logic pattern_break;
  logic multiple_pattern;
  logic timer_done;
  logic good_done;
  logic multiple_done;
  logic loss_done;
  logic watching;
  logic fast_done;
  logic wide_seen;
  logic window_seen;
  logic tracking;
  logic steady_done;
  logic check_due;
  logic [3:0] table_trim;
  logic [2:0] band_select;
  logic [3:0] trim_select;

  assign in_window = !low && !high;
  assign step = low && !manual && (state == SETTLE || state == CONFIRM || state == LOCKING || state == CALIBRATE);
  assign lock_pattern = pattern == LOCK_PATTERN;
  assign multiple_pattern = pattern == MULTIPLE_PATTERN;
  assign pattern_break = !lock_pattern || slip;

  // a count of 0 acts as 1
  assign timer_done = {1'b0, timer} + 9'd1 >= {1'b0, state == HOLD ? hold_count : settle_count};
  assign good_done = {1'b0, good_run} + 9'd1 >= {1'b0, lock_count};
  assign multiple_done = {1'b0, multiple_run} + 9'd1 >= {1'b0, lock_count};
  // A break sampled on n successive cycles may have lasted only a little over n - 1 of them, so a
  // loss needs one sample more than the count and a break shorter than the count never drops lock.
  assign loss_done = {1'b0, timer} >= {1'b0, loss_count} && timer != 8'd0;
  assign steady_done = {1'b0, good_run} + 9'd1 >= {1'b0, settle_count};
  assign check_due = {1'b0, since_check} + 9'd1 >= {1'b0, CHECK_INTERVAL};

  // A synchronised flag shows the comparator as wide set it two cycles earlier. A threshold change
  // is given a further cycle to settle, so a flag counts only when wide held for both cycles.
  assign wide_seen = wide_history[2] && wide_history[1];
  assign window_seen = !wide_history[2] && !wide_history[1];
  assign tracking = lock_pattern && (!wide_seen || in_window);

  // the rate check acts in every state of the search and in lock
  assign watching = !manual && state != OFF && state != FAILED;
  assign fast_done = fast && watching && {1'b0, fast_run} + 4'd1 >= {1'b0, FAST_COUNT};

  assign table_trim = trim_table[{band_index, 2'b00} +: 4];

  // outputs
  assign band_select = manual ? manual_band : band_index;
  assign trim_select = manual ? manual_trim : (state == LOCKING || state == CALIBRATE || state == LOCKED || state == CHECK) ? table_trim : SEARCH_TRIM;
  assign hold = state[3];
  assign wide = state[2];
  assign locked = state[4];
  assign calibrating = state == CALIBRATE;
  assign edges_tracking = state == LOCKED || state == CHECK;

  // band and trim follow one cycle later, inside the hold that a band step starts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 3'd0;
      trim <= SEARCH_TRIM;
    end else begin
      band <= band_select;
      trim <= trim_select;
    end
  end

  always_comb begin
    case (state)
      OFF: state_code = 3'd0;
      HOLD: state_code = 3'd1;
      SETTLE: state_code = 3'd2;
      CONFIRM: state_code = 3'd3;
      LOCKING, CALIBRATE: state_code = 3'd4;
      LOCKED: state_code = 3'd5;
      CHECK: state_code = 3'd7;
      default: state_code = 3'd6;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= HOLD;
      band_index <= 3'd0;
      timer <= 8'd0;
      good_run <= 8'd0;
      multiple_run <= 8'd0;
      fast_run <= 3'd0;
      since_check <= 8'd0;
      broken <= 1'b0;
      wide_history <= 3'd0;
      cal_fail <= 1'b0;
      too_slow <= 1'b0;
      rate_fail <= 1'b0;
      lost <= 1'b0;
      drift <= 1'b0;
      moved <= 1'b0;
    end else begin
      lost <= 1'b0;
      drift <= 1'b0;
      moved <= 1'b0;
      fast_run <= fast && watching ? fast_run + 3'd1 : 3'd0;
      wide_history <= {wide_history[1:0], wide};

      if (!enable) begin
        state <= OFF;
        band_index <= 3'd0;
        timer <= 8'd0;
        cal_fail <= 1'b0;
        too_slow <= 1'b0;
        rate_fail <= 1'b0;
      end else if (restart || state == OFF) begin
        state <= HOLD;
        band_index <= 3'd0;
        timer <= 8'd0;
        cal_fail <= 1'b0;
        rate_fail <= 1'b0;
        too_slow <= 1'b0;
      end else if (fast_done) begin
        // reference period below the macro's rate limit
        state <= FAILED;
        timer <= 8'd0;
        cal_fail <= 1'b1;
        too_slow <= 1'b0;
        rate_fail <= 1'b1;
      end else if (step) begin
        // next band, or too slow from band 7
        timer <= 8'd0;
        if (band_index == 3'd7) begin
          state <= FAILED;
          cal_fail <= 1'b1;
          too_slow <= 1'b1;
        end else begin
          state <= HOLD;
          band_index <= band_index + 3'd1;
        end
      end else begin
        case (state)
          HOLD: begin
            if (timer_done) begin
              state <= SETTLE;
              timer <= 8'd0;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          SETTLE, CONFIRM: begin
            if (state == CONFIRM && !high) begin
              state <= LOCKING;
              good_run <= 8'd0;
              multiple_run <= 8'd0;
            end else if (timer_done) begin
              timer <= 8'd0;
              good_run <= 8'd0;
              multiple_run <= 8'd0;
              if (!high || manual) begin
                state <= LOCKING;
              end else if (state == SETTLE) begin
                state <= CONFIRM;
              end else begin
                state <= FAILED;
                cal_fail <= 1'b1;
              end
            end else begin
              timer <= timer + 8'd1;
            end
          end

          LOCKING: begin
            if (high && !manual) begin
              state <= CONFIRM;
              timer <= 8'd0;
            end else if (in_window && lock_pattern) begin
              multiple_run <= 8'd0;
              if (good_done) begin
                state <= CALIBRATE;
              end else begin
                good_run <= good_run + 8'd1;
              end
            end else if (in_window && multiple_pattern && !manual) begin
              // the line sits at two or three periods
              good_run <= 8'd0;
              if (multiple_done) begin
                state <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                multiple_run <= multiple_run + 8'd1;
              end
            end else begin
              good_run <= 8'd0;
              multiple_run <= 8'd0;
            end
          end

          CALIBRATE: begin
            // a cycle out of lock ends the calibration, which starts again after the next lock count
            if (high && !manual) begin
              state <= CONFIRM;
              timer <= 8'd0;
            end else if (!in_window || !lock_pattern) begin
              state <= LOCKING;
              good_run <= 8'd0;
            end else if (edges_done && edges_failed && !manual) begin
              state <= FAILED;
              cal_fail <= 1'b1;
            end else if (edges_done) begin
              state <= LOCKED;
              timer <= 8'd0;
              since_check <= 8'd0;
              broken <= 1'b0;
            end
          end

          LOCKED, CHECK: begin
            if (!tracking && loss_done) begin
              state <= HOLD;
              timer <= 8'd0;
              lost <= 1'b1;
              if (!manual) begin
                band_index <= 3'd0;
              end
            end else begin
              timer <= tracking ? 8'd0 : timer + 8'd1;

              // break in the lock pattern
              if (pattern_break) begin
                broken <= 1'b1;
                good_run <= 8'd0;
              end else if (broken && !steady_done) begin
                good_run <= good_run + 8'd1;
              end

              if (state == LOCKED) begin
                since_check <= check_due ? since_check : since_check + 8'd1;
                if (tracking && (broken ? steady_done : check_due)) begin
                  state <= CHECK;
                end
              end else if (pattern_break) begin
                // a break during the check leaves no verdict
                state <= LOCKED;
              end else if (window_seen) begin
                // window check verdict
                since_check <= 8'd0;
                broken <= 1'b0;
                if (in_window) begin
                  state <= LOCKED;
                end else if (broken && !manual) begin
                  state <= HOLD;
                  band_index <= 3'd0;
                  timer <= 8'd0;
                  moved <= 1'b1;
                end else begin
                  state <= LOCKED;
                  drift <= 1'b1;
                end
              end
            end
          end

          FAILED: begin
            state <= FAILED;
          end

          default: begin
            state <= HOLD;
            band_index <= 3'd0;
            timer <= 8'd0;
          end
        endcase
      end
    end
  end

endmodule
