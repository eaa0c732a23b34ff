`timescale 1ns / 1ps

module edge_code #(
  parameter int          WIDTH = 6,
  parameter int          NARROWED_BITS = 4,
  parameter logic [WIDTH-1:0] RESET_CODE = WIDTH'(1 << (WIDTH - 1))
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             begin_coarse,
  input  logic             begin_narrowed,
  input  logic             active,
  input  logic             searching,
  input  logic [2:0]       bit_index,
  input  logic             sample,
  input  logic             decide,
  input  logic             early,
  input  logic             absorb,
  input  logic [WIDTH-1:0] absorbed_code,
  input  logic             override,
  input  logic [WIDTH-1:0] manual_code,
  output logic [WIDTH-1:0] code,
  output logic             settled,
  output logic             stepped
);

  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(1 << (WIDTH - 1));
  localparam logic [WIDTH-1:0] NARROWED_HALF = WIDTH'(1 << (NARROWED_BITS - 1));
  localparam logic [WIDTH-1:0] NARROWED_LAST = WIDTH'((1 << WIDTH) - (1 << NARROWED_BITS));

  logic             first_sample;
  logic             second_sample;
  logic             vote;
  logic             previous_vote;
  logic             previous_valid;
  logic             last_direction;
  logic             moved;
  logic             agree;
  logic             outward;
  logic [WIDTH-1:0] low;
  logic [WIDTH-1:0] offset;
  logic [WIDTH-1:0] trial_bit;
  logic [WIDTH-1:0] narrowed_low;

  // majority of three
  assign vote = first_sample && second_sample || first_sample && early || second_sample && early;

  assign agree = previous_valid && vote == previous_vote;
  assign outward = vote ? code == TOP : code == '0;
  assign stepped = decide && !searching && !override && agree && !outward;
  assign trial_bit = WIDTH'(1) << bit_index;
  assign offset = code - low;
  assign narrowed_low = absorbed_code < NARROWED_HALF ? '0 : absorbed_code - NARROWED_HALF > NARROWED_LAST ? NARROWED_LAST : absorbed_code - NARROWED_HALF;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= RESET_CODE;
      low <= '0;
      first_sample <= 1'b0;
      second_sample <= 1'b0;
      previous_vote <= 1'b0;
      previous_valid <= 1'b0;
      last_direction <= 1'b0;
      moved <= 1'b0;
      settled <= 1'b0;
    end else begin
      if (sample) begin
        first_sample <= second_sample;
        second_sample <= early;
      end

      if (override) begin
        code <= manual_code;
        previous_valid <= 1'b0;
        moved <= 1'b0;
        settled <= 1'b1;
      end else if (begin_coarse) begin
        code <= MIDDLE;
        low <= '0;
        previous_valid <= 1'b0;
        moved <= 1'b0;
        settled <= 1'b0;
      end else if (begin_narrowed) begin
        code <= narrowed_low + NARROWED_HALF;
        low <= narrowed_low;
      end else if (absorb) begin
        code <= absorbed_code;
      end else if (decide && searching) begin
        // a trial bit stays set while the falling-made edges are still early
        if (active) begin
          code <= low + ((vote ? offset : offset & ~trial_bit) | (trial_bit >> 1));
        end
      end else if (decide) begin
        // A step needs two agreeing windows, so that a droop cannot pull the code a step off. A
        // step back against the last one, a disagreement or an end of the range finds the null.
        if (stepped) begin
          code <= vote ? code + WIDTH'(1) : code - WIDTH'(1);
          previous_valid <= 1'b0;
          last_direction <= vote;
          moved <= 1'b1;
          if (moved && last_direction != vote) begin
            settled <= 1'b1;
          end
        end else begin
          previous_vote <= vote;
          previous_valid <= 1'b1;
          if (previous_valid && (!agree || outward)) begin
            settled <= 1'b1;
          end
        end
      end
    end
  end

endmodule
