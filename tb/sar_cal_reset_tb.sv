`timescale 1ns/1ps

module sar_cal_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int RESET_CYCLES = 10;
  localparam int UNKNOWN_CYCLES = 6;
  localparam int RUN_CYCLES = 20;

  logic CLK = 1'b0;
  logic RST_N;
  logic cmp;
  logic [6:0] code;
  logic seg;
  logic half;
  logic DONE;
  logic ph_en;

  sar_cal dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // cmp unknown for the first cycles of reset, then toggling a quarter period after each edge
  int seed = 7;
  initial begin
    cmp = 1'bx;
    #(PERIOD * UNKNOWN_CYCLES);
    forever begin
      @(CLK);
      #(PERIOD / 4.0);
      cmp = $random(seed);
    end
  end

  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string name, input logic unknown, input string when);
    samples = samples + 1;
    if (unknown) begin
      unknowns = unknowns + 1;
      $display("UNKNOWN %s %s at %0.1f ns", name, when, $realtime);
    end
  endtask

  task automatic sample_outputs(input string when);
    sample("code", $isunknown(code), when);
    sample("seg", $isunknown(seg), when);
    sample("half", $isunknown(half), when);
    sample("DONE", $isunknown(DONE), when);
    sample("ph_en", $isunknown(ph_en), when);
  endtask

  // every edge of CLK, rising and falling, sampled just after it
  initial begin
    RST_N = 1'b0;
    repeat (2 * RESET_CYCLES) begin
      @(CLK);
      #1;
      sample_outputs("in reset");
    end

    #(PERIOD / 4.0);
    RST_N = 1'b1;
    repeat (2 * RUN_CYCLES) begin
      @(CLK);
      #1;
      sample_outputs("after release");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
