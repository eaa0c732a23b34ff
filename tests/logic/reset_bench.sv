`timescale 1ns / 1ps

module reset_bench;

  localparam int OUTPUT_BITS = 33;
  localparam int RESET_CYCLES = 24;
  localparam int RUN_CYCLES = 256;
  localparam int GAP_SAMPLES = 32;

  logic       clk_ref = 1'b0;
  logic       running = 1'b1;
  logic       rst_n = 1'b0;
  logic       ref_ok = 1'b0;
  logic       ref_fast = 1'b1;
  logic       vc_lo = 1'b0;
  logic       vc_hi = 1'b1;
  logic       s11 = 1'b0;
  logic       s15 = 1'b0;
  logic       s17 = 1'b0;
  logic       d_line = 1'b0;
  logic       d_front = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [2:0] band;
  logic [3:0] trim;
  logic       hold;
  logic       wide;
  logic       en;
  logic [5:0] balance;
  logic [6:0] duty;
  logic       clk_q;
  logic       locked;
  logic       cal_fail;
  logic [7:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  int unknown_bits;
  int samples;

  rivulet_logic dut (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .vc_lo(vc_lo),
    .vc_hi(vc_hi),
    .s11(s11),
    .s15(s15),
    .s17(s17),
    .ref_ok(ref_ok),
    .ref_fast(ref_fast),
    .d_line(d_line),
    .d_front(d_front),
    .band(band),
    .trim(trim),
    .hold(hold),
    .wide(wide),
    .en(en),
    .balance(balance),
    .duty(duty),
    .clk_q(clk_q),
    .locked(locked),
    .cal_fail(cal_fail),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata)
  );

  assign outputs = {band, trim, hold, wide, en, balance, duty, clk_q, locked, cal_fail, reg_rdata};

  // 150 MHz reference
  always #3.333 if (running) clk_ref = !clk_ref;

  task automatic check();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
      end
    end
    samples++;
  endtask

  initial begin
    unknown = '0;
    samples = 0;

    // power-on reset with the clock running, rst_n released halfway
    repeat (2) @(negedge clk_ref);
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      reg_addr = cycle[3:0];
      rst_n = cycle >= RESET_CYCLES / 2;
      @(negedge clk_ref);
      check();
    end

    // release and run, ref_fast high through reset and then in bursts
    ref_ok = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      reg_addr = cycle[3:0];
      ref_fast = cycle[5];
      d_line = cycle[2];
      d_front = cycle[3];
      @(negedge clk_ref);
      check();
    end

    // reference gap with the clock stopped
    running = 1'b0;
    ref_ok = 1'b0;
    for (int sample = 0; sample < GAP_SAMPLES; sample++) begin
      reg_addr = sample[3:0];
      #10;
      check();
    end
    running = 1'b1;
    ref_ok = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      reg_addr = cycle[3:0];
      @(negedge clk_ref);
      check();
    end

    unknown_bits = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      unknown_bits += unknown[i];
    end
    $display("samples = %0d", samples);
    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_bits = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
