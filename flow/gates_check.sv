`timescale 1ns/1ps

// the RTL and the flow's netlist (its module renamed sar_cal_gates) side by side
module gates_check;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic [10:0] rtl_out;
  logic [10:0] gate_out;

  sar_cal rtl (
    .CLK (clk), .RST_N (rst_n), .cmp (cmp),
    .code (rtl_out[6:0]), .seg (rtl_out[7]), .half (rtl_out[8]), .DONE (rtl_out[9]), .ph_en (rtl_out[10])
  );

  sar_cal_gates gates (
    .CLK (clk), .RST_N (rst_n), .cmp (cmp),
    .code (gate_out[6:0]), .seg (gate_out[7]), .half (gate_out[8]), .DONE (gate_out[9]), .ph_en (gate_out[10])
  );

  always #(PERIOD / 2) clk = ~clk;

  integer seed = 1;
  integer sequences = 3000;
  integer mismatches = 0;
  integer unknowns = 0;
  integer cycles = 0;
  integer aborted = 0;
  integer finished = 0;
  integer bottom = 0;
  integer top = 0;
  integer seg_set = 0;

  // outputs compared in the middle of the low half, and again just before the rising edge
  task automatic compare();
    if (^gate_out === 1'bx)
      unknowns = unknowns + 1;
    if (gate_out !== rtl_out) begin
      if (mismatches < 10)
        $display("mismatch at %0t: rtl %b gates %b", $time, rtl_out, gate_out);
      mismatches = mismatches + 1;
    end
  endtask

  integer length;
  integer cycle;
  integer level;

  function automatic integer draw(input integer count);
    draw = $unsigned($random(seed)) % count;
  endfunction

  initial begin
    $timeformat(-9, 0, " ns", 0);
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("sequences=%d", sequences));

    repeat (sequences) begin
      // reset asserted and released away from the rising edge, as the bench does
      @(negedge clk);
      #(draw(30) + 10);
      rst_n = 1'b0;
      #1 compare();
      repeat (draw(3) + 1) @(negedge clk);
      #(draw(30) + 10);
      rst_n = 1'b1;

      // each sequence leans its own way, so that the ends of the code range are reached too
      level = draw(9);

      // some sequences are cut short by the next reset
      length = (draw(4) == 0) ? draw(60) + 1 : 70;
      if (length < 70)
        aborted = aborted + 1;
      for (cycle = 0; cycle < length; cycle = cycle + 1) begin
        // cmp moves after the falling edge, like the comparator's decision
        @(negedge clk);
        #(draw(25) + 5);
        cmp = draw(8) < level;
        #5 compare();
        #(PERIOD / 2 - 41) compare();
        cycles = cycles + 1;
      end

      // what the RTL reached, to show the range that was compared
      if (rtl_out[9]) begin
        finished = finished + 1;
        bottom = bottom + (rtl_out[6:0] == 7'd0);
        top = top + (rtl_out[6:0] == 7'd127);
        seg_set = seg_set + rtl_out[7];
      end
    end

    $display("sequences = %0d", sequences);
    $display("aborted_sequences = %0d", aborted);
    $display("cycles = %0d", cycles);
    $display("finished = %0d", finished);
    $display("finished_at_code_0 = %0d", bottom);
    $display("finished_at_code_127 = %0d", top);
    $display("finished_with_seg = %0d", seg_set);
    $display("unknown_outputs = %0d", unknowns);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
