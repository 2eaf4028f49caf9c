`timescale 1ns/1ps

module sar_cal_tb;

  // replica law Rx = R_REF * (I_REF / i)^ALPHA in seg 0 units, with seg 1 at SEG_GAIN times the current.
  // R_REF and I_REF are the replica's Rx at the code that the system bench chose at tt (3457 ohm at seg 1,
  // code 25, so 2 * 109 = 218 units), ALPHA lies between the square law (0.5) and weak inversion (1), and
  // seg halves the current that a given gm needs, so R_sc/4 of 3.4 to 3.9 kohm balances at 224 to 178 units,
  // around the seg boundary at 190.5
  localparam real R_REF = 3457.0;
  localparam real I_REF = 218.0;
  localparam real ALPHA = 0.6;
  localparam real SEG_GAIN = 2.0;
  localparam real BASE_UNITS = 84.0;
  localparam real SEG_TRIAL_UNITS = BASE_UNITS + 106.5;

  localparam real PERIOD = 100.0;
  localparam real CMP_VALID = 40.0;
  localparam int DONE_LIMIT = 64;
  localparam int HOLD_CYCLES = 8;
  localparam int RESET_CODE = 64;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic cmp;
  logic [6:0] code;
  logic seg;
  logic half;
  logic DONE;
  logic ph_en;

  sar_cal dut (.*);

  // replica and comparator
  real target = 3600.0;

  function automatic real rx(input logic seg_in, input real units);
    return R_REF * (I_REF / (units * (seg_in ? SEG_GAIN : 1.0))) ** ALPHA;
  endfunction

  function automatic logic decision();
    if (!ph_en)
      return 1'b0;
    if ($isunknown({code, seg, half}))
      return 1'bx;
    return rx(seg, BASE_UNITS + code + (half ? 0.5 : 0.0)) < target;
  endfunction

  logic cmp_model = 1'b0;
  logic cmp_forced = 1'b0;
  logic cmp_noise = 1'b0;
  int unsigned changes = 0;
  int unsigned settled = 0;

  assign cmp = cmp_forced ? cmp_noise : cmp_model;

  // until CMP_VALID after a change the comparator shows the opposite decision, so an early read is caught;
  // it is held low while ph_en is low
  always @(code, seg, half, ph_en) begin
    changes = changes + 1;
    cmp_model = ph_en ? ~decision() : 1'b0;
    settled <= #(CMP_VALID) changes;
  end

  always @(settled)
    if (settled == changes)
      cmp_model = decision();

  // clock, period n stretched by stretch[n]
  int unsigned rises = 0;
  real stretch [0:255];

  initial begin
    clear_stretch();
    forever begin
      #(PERIOD / 2.0 * stretch[rises]);
      if (RST_N)
        rises = rises + 1;
      CLK = 1'b1;
      #(PERIOD / 2.0 * stretch[rises]);
      CLK = 1'b0;
    end
  end

  // expected result
  function automatic logic expected_seg(input real target_ohm);
    return rx(1'b0, SEG_TRIAL_UNITS) < target_ohm ? 1'b0 : 1'b1;
  endfunction

  function automatic real balance_units(input logic seg_in, input real target_ohm);
    return I_REF * (R_REF / target_ohm) ** (1.0 / ALPHA) / (seg_in ? SEG_GAIN : 1.0);
  endfunction

  function automatic int expected_code(input real target_ohm);
    real offset;
    offset = balance_units(expected_seg(target_ohm), target_ohm) - BASE_UNITS;
    if (offset < 0.0)
      return 0;
    if (offset > 127.0)
      return 127;
    return $rtoi($floor(offset + 0.5));
  endfunction

  // the ideal comparator's tie is undefined, so a target that lands on a decision point is moved by 0.1 ppm
  function automatic real untied(input real target_ohm);
    real seg_point;
    real offset;
    seg_point = rx(1'b0, SEG_TRIAL_UNITS);
    offset = balance_units(expected_seg(target_ohm), target_ohm) - BASE_UNITS;
    if ($abs(target_ohm / seg_point - 1.0) < 1e-9 || $abs(offset - $floor(offset) - 0.5) < 1e-6)
      return target_ohm * (1.0 + 1e-7);
    return target_ohm;
  endfunction

  // checks
  int cases = 0;
  int checks = 0;
  int failures = 0;
  string label = "";

  task automatic fail(input string name, input string expected, input string got);
    failures = failures + 1;
    $display("FAIL %s target %0.3f ohm: %s expected %s got %s", label, target, name, expected, got);
  endtask

  task automatic check(input string name, input int expected, input int got, input logic unknown);
    checks = checks + 1;
    if (unknown)
      fail(name, $sformatf("%0d", expected), "x");
    else if (expected != got)
      fail(name, $sformatf("%0d", expected), $sformatf("%0d", got));
  endtask

  task automatic check_at_least(input string name, input int least, input int got);
    checks = checks + 1;
    if (got < least)
      fail(name, $sformatf("at least %0d", least), $sformatf("%0d", got));
  endtask

  task automatic check_reset_values(input string when);
    check({when, " code"}, RESET_CODE, code, $isunknown(code));
    check({when, " seg"}, 0, seg, $isunknown(seg));
    check({when, " half"}, 1, half, $isunknown(half));
    check({when, " DONE"}, 0, DONE, $isunknown(DONE));
    check({when, " ph_en"}, 0, ph_en, $isunknown(ph_en));
  endtask

  // reset, checked at once (asynchronous) and at two rising edges
  task automatic enter_reset();
    RST_N = 1'b0;
    #1;
    check_reset_values("reset asserted");
    repeat (2) begin
      @(posedge CLK);
      #1;
      check_reset_values("in reset");
    end
  endtask

  // release between edges, then run up to edge stop (0: to DONE and after it)
  task automatic release_and_run(input int stop);
    int edge_count;
    int done_edge;
    logic [6:0] done_code;
    logic done_seg;
    int seed;
    int last_change;
    logic [9:0] inputs;

    cmp_forced = 1'b0;
    @(negedge CLK);
    #(PERIOD / 4.0);
    RST_N = 1'b1;
    #1;
    check_reset_values("released");

    // every decision changes code or half, and the first one comes 8 + 6 edges after ph_en rises
    done_edge = 0;
    last_change = 0;
    inputs = {code, seg, half, ph_en};
    for (edge_count = 1; edge_count <= DONE_LIMIT; edge_count++) begin
      @(posedge CLK);
      #1;
      if ({code, seg, half, ph_en} !== inputs) begin
        if (last_change > 0)
          check_at_least("edges between decisions", last_change == 1 ? 14 : 6, edge_count - last_change);
        last_change = edge_count;
        inputs = {code, seg, half, ph_en};
      end
      if (stop != 0 && edge_count == stop)
        return;
      if (DONE === 1'b1) begin
        done_edge = edge_count;
        break;
      end
      check("DONE low during the search", 0, DONE, $isunknown(DONE));
      check("ph_en high during the search", 1, ph_en, $isunknown(ph_en));
      check("half high during the search", 1, half, $isunknown(half));
    end

    checks = checks + 1;
    if (done_edge == 0) begin
      fail("DONE", $sformatf("by edge %0d", DONE_LIMIT), "none");
      return;
    end
    check("seg", expected_seg(target), seg, $isunknown(seg));
    check("code", expected_code(target), code, $isunknown(code));
    check("half low at DONE", 0, half, $isunknown(half));
    check("ph_en low at DONE", 0, ph_en, $isunknown(ph_en));

    // steady after DONE, with cmp toggling although the comparator is stopped
    done_code = code;
    done_seg = seg;
    seed = done_edge;
    cmp_forced = 1'b1;
    repeat (HOLD_CYCLES) begin
      cmp_noise = $random(seed);
      @(posedge CLK);
      #1;
      check("DONE held", 1, DONE, $isunknown(DONE));
      check("code held", done_code, code, $isunknown(code));
      check("seg held", done_seg, seg, $isunknown(seg));
      check("half low after DONE", 0, half, $isunknown(half));
      check("ph_en low after DONE", 0, ph_en, $isunknown(ph_en));
    end
    cmp_forced = 1'b0;
  endtask

  task automatic clear_stretch();
    for (int n = 0; n <= 255; n++)
      stretch[n] = 1.0;
  endtask

  task automatic run_case(input string name, input real target_ohm);
    label = name;
    enter_reset();
    clear_stretch();
    search(target_ohm);
  endtask

  // a whole search at target_ohm from reset, counted as a case
  task automatic search(input real target_ohm);
    target = untied(target_ohm);
    rises = 0;
    cases = cases + 1;
    release_and_run(0);
    #(PERIOD / 4.0);
  endtask

  // a first search at target_before cut by a reset after edge stop, then a whole search at target_ohm
  task automatic run_reset_case(input real target_before, input int stop, input real target_ohm);
    label = $sformatf("reset after edge %0d, first target %0.3f", stop, target_before);
    enter_reset();
    clear_stretch();
    target = untied(target_before);
    rises = 0;
    release_and_run(stop);
    #(PERIOD / 3.0);
    run_case(label, target_ohm);
  endtask

  // periods first to first + count - 1 stretched by factor
  task automatic run_late_case(input int first, input int count, input real factor, input real target_ohm);
    label = $sformatf("periods %0d to %0d stretched %0.1f times", first, first + count - 1, factor);
    enter_reset();
    clear_stretch();
    for (int n = first; n < first + count; n++)
      stretch[n] = factor;
    search(target_ohm);
  endtask

  // stimulus
  localparam int SWEEP_POINTS = 1000;
  localparam real BEYOND = 1.1;

  real low_end;
  real high_end;
  real seg_point;
  real step;
  real mid_seg0;
  real mid_seg1;

  // the first reset falls after time 0, so that its edge reaches the flip-flops
  initial begin
    #(PERIOD / 10.0);
    low_end = rx(1'b1, BASE_UNITS + 127.0) / BEYOND;
    high_end = rx(1'b0, BASE_UNITS) * BEYOND;
    seg_point = rx(1'b0, SEG_TRIAL_UNITS);
    mid_seg0 = rx(1'b0, BASE_UNITS + 60.3);
    mid_seg1 = rx(1'b1, BASE_UNITS + 70.8);

    // whole range and beyond both ends
    step = (high_end / low_end) ** (1.0 / (SWEEP_POINTS - 1));
    for (int n = 0; n < SWEEP_POINTS; n++)
      run_case("sweep", low_end * step ** n);

    // across the seg boundary
    for (int n = -100; n <= 100; n++)
      run_case("seg boundary", seg_point * (1.0 + n * 5e-5));
    run_case("seg boundary", seg_point * (1.0 + 1e-6));
    run_case("seg boundary", seg_point * (1.0 - 1e-6));

    // reset in the seg trial, mid-search and at the last decision; every case starts with a reset after DONE
    run_reset_case(mid_seg1, 6, mid_seg0);
    run_reset_case(mid_seg1, 15, mid_seg0);
    run_reset_case(mid_seg1, 16, mid_seg0);
    run_reset_case(mid_seg0, 30, mid_seg1);
    run_reset_case(mid_seg1, 40, mid_seg0);
    run_reset_case(mid_seg0, 56, mid_seg1);
    run_reset_case(mid_seg1, 57, mid_seg0);

    // late clock
    run_late_case(1, 1, 6.0, mid_seg0);
    run_late_case(14, 1, 5.0, seg_point * 1.001);
    run_late_case(14, 1, 5.0, seg_point * 0.999);
    run_late_case(20, 1, 8.0, mid_seg1);
    run_late_case(24, 3, 4.0, mid_seg0);
    run_late_case(33, 2, 10.0, mid_seg1);
    run_late_case(56, 1, 5.0, mid_seg0);
    run_late_case(57, 1, 5.0, mid_seg1);

    RST_N = 1'b0;
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
