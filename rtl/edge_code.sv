`timescale 1ns / 1ps

module edge_code #(
  parameter logic [5:0] RESET_CODE = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       begin_search,
  input  logic       searching,
  input  logic [2:0] bit_index,
  input  logic       sample,
  input  logic       decide,
  input  logic       early,
  input  logic       override,
  input  logic [5:0] manual_code,
  output logic [5:0] code,
  output logic       settled,
  output logic       stepped
);

  logic       first_sample;
  logic       second_sample;
  logic       vote;
  logic       previous_vote;
  logic       previous_valid;
  logic       last_direction;
  logic       moved;
  logic       agree;
  logic       at_top;
  logic       at_bottom;
  logic       outward;
  logic [5:0] trial_bit;

  localparam logic [5:0] MIDDLE = 6'd32;

  // majority of three
  assign vote = first_sample && second_sample || first_sample && early || second_sample && early;

  assign agree = previous_valid && vote == previous_vote;
  assign at_top = code == 6'd63;
  assign at_bottom = code == 6'd0;
  assign outward = vote ? at_top : at_bottom;
  assign stepped = decide && !searching && !override && agree && !outward;
  assign trial_bit = 6'd1 << bit_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= RESET_CODE;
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
      end else if (begin_search) begin
        code <= MIDDLE;
        previous_valid <= 1'b0;
        moved <= 1'b0;
        settled <= 1'b0;
      end else if (decide && searching) begin
        // a trial bit stays set while the falling-made edges are still early
        code <= (vote ? code : code & ~trial_bit) | (trial_bit >> 1);
      end else if (decide) begin
        // A step needs two agreeing windows, so that a droop cannot pull the code a step off. A
        // step back against the last one, a disagreement or an end of the range finds the null.
        if (stepped) begin
          code <= vote ? code + 6'd1 : code - 6'd1;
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
