// ============================================================================
// sequencer_tb.sv  Self-checking bench of the calibration sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  // ---- Settings --------------------------------------------------------------

  localparam int  SEED            = 4711;
  localparam int  CALIBRATIONS    = 300;
  localparam int  ABORT_EVERY     = 8;
  localparam int  CYCLE_LIMIT     = 200;
  localparam int  POWERUP_CYCLES  = 8;
  localparam int  DECISIONS       = 40;
  localparam int  ATTEN_TRIALS    = 12;
  localparam int  REPORT_LIMIT    = 20;
  localparam real MATCH_LOW       = 2.0;
  localparam real MATCH_HIGH      = 29.0;
  localparam real OFFSET_LIMIT    = 5.0;
  localparam real LATCH_DELAY     = 5.0;

  // Corrections of the second instance, chosen to reach both clamps
  localparam int TEST_CORRECTION_P16A = 3;
  localparam int TEST_CORRECTION_P16B = -2;
  localparam int TEST_CORRECTION_P8   = 31;
  localparam int TEST_CORRECTION_P4   = 17;

  // ---- Signals ---------------------------------------------------------------

  logic       clk     = 1'b0;
  logic       rst_n   = 1'bx;
  logic [6:0] atten   = 7'd0;
  logic       comp    = 1'b0;
  logic       corr_en = 1'b0;

  logic [7:0] en,    en_c;
  logic [4:0] t4,    t4_c;
  logic [4:0] t8,    t8_c;
  logic [4:0] t16a,  t16a_c;
  logic [4:0] t16b,  t16b_c;
  logic       sample, sample_c;
  logic       share,  share_c;
  logic       sel8,   sel8_c;
  logic       swap,   swap_c;
  logic       muxen,  muxen_c;
  logic       strobe, strobe_c;
  logic       pd,     pd_c;
  logic       done,   done_c;
  logic       fail,   fail_c;

  always #50 clk = ~clk;

  // ---- Devices under test ----------------------------------------------------

  sequencer dut (
    .clk, .rst_n, .atten, .comp, .corr_en,
    .en, .t4, .t8, .t16a, .t16b,
    .sample, .share, .sel8, .swap, .muxen, .strobe, .pd, .done, .fail
  );

  sequencer #(
    .CORRECTION_P16A (TEST_CORRECTION_P16A),
    .CORRECTION_P16B (TEST_CORRECTION_P16B),
    .CORRECTION_P8   (TEST_CORRECTION_P8),
    .CORRECTION_P4   (TEST_CORRECTION_P4)
  ) dut_corrected (
    .clk, .rst_n, .atten, .comp, .corr_en,
    .en (en_c), .t4 (t4_c), .t8 (t8_c), .t16a (t16a_c), .t16b (t16b_c),
    .sample (sample_c), .share (share_c), .sel8 (sel8_c), .swap (swap_c),
    .muxen (muxen_c), .strobe (strobe_c), .pd (pd_c), .done (done_c), .fail (fail_c)
  );

  // ---- Bookkeeping -----------------------------------------------------------

  int seed     = SEED;
  int failures = 0;
  int cycle    = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  always @(posedge clk)
    cycle++;

  // Icarus 13 misreads $isunknown on long concatenations, so bits are counted.
  function automatic int unknown_count(input logic [63:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // ---- Reference computation -------------------------------------------------

  real match  [4];
  real offset [4];
  int  expected_code [4];
  bit  expected_fail;

  // Comparator decision of the core model. With swap = 0 the mux puts rfout
  // on inp, and rfout is above the tap while the trial code is below c.
  function automatic bit comparator(input int pad, input int trial, input bit reversed);
    real difference;
    difference = match[pad] - real'(trial);
    if (reversed)
      difference = -difference;
    return (difference + offset[pad]) > 0.0;
  endfunction

  function automatic int search(input int pad, input bit reversed);
    int code;
    code = 0;
    for (int b = 4; b >= 0; b--) begin
      int trial;
      bit high;
      trial = code | (1 << b);
      high  = comparator(pad, trial, reversed);
      if (reversed ? !high : high)
        code = trial;
    end
    return code;
  endfunction

  function automatic int rounded_mean(input int a, input int b);
    int sum;
    sum = a + b;
    if (sum % 2 == 0)
      return sum / 2;
    else if ((sum / 2) % 2 == 0)
      return sum / 2;
    else
      return sum / 2 + 1;
  endfunction

  function automatic int clamp_code(input int value);
    if (value < 0)
      return 0;
    else if (value > 31)
      return 31;
    else
      return value;
  endfunction

  task automatic draw_core(input bit centred);
    expected_fail = 1'b0;
    for (int pad = 0; pad < 4; pad++) begin
      int first;
      int second;
      match[pad]  = uniform(MATCH_LOW, MATCH_HIGH);
      offset[pad] = centred ? 0.0 : uniform(-OFFSET_LIMIT, OFFSET_LIMIT);
      first  = search(pad, 1'b0);
      second = search(pad, 1'b1);
      expected_code[pad] = rounded_mean(first, second);
      if (first == 0 || first == 31 || second == 0 || second == 31)
        expected_fail = 1'b1;
    end
  endtask

  // ---- Output views ----------------------------------------------------------

  function automatic logic [7:0] pad_enable(input int pad);
    case (pad)
      0:       return 8'h40;
      1:       return 8'h80;
      2:       return 8'h20;
      default: return 8'h10;
    endcase
  endfunction

  function automatic string pad_name(input int pad);
    case (pad)
      0:       return "p16a";
      1:       return "p16b";
      2:       return "p8";
      default: return "p4";
    endcase
  endfunction

  function automatic logic [4:0] trim_of(input int pad);
    case (pad)
      0:       return t16a;
      1:       return t16b;
      2:       return t8;
      default: return t4;
    endcase
  endfunction

  function automatic logic [4:0] trim_corrected_of(input int pad);
    case (pad)
      0:       return t16a_c;
      1:       return t16b_c;
      2:       return t8_c;
      default: return t4_c;
    endcase
  endfunction

  function automatic int default_correction(input int pad);
    case (pad)
      0:       return dut.CORRECTION_P16A;
      1:       return dut.CORRECTION_P16B;
      2:       return dut.CORRECTION_P8;
      default: return dut.CORRECTION_P4;
    endcase
  endfunction

  function automatic int test_correction(input int pad);
    case (pad)
      0:       return TEST_CORRECTION_P16A;
      1:       return TEST_CORRECTION_P16B;
      2:       return TEST_CORRECTION_P8;
      default: return TEST_CORRECTION_P4;
    endcase
  endfunction

  // ---- Core and comparator model ---------------------------------------------

  int decision;
  int tracked_code;
  int first_code [4];
  int searched [4];

  always @(negedge rst_n) begin
    decision     = 0;
    tracked_code = 0;
  end

  // The latch evaluates on the rising strobe and its SR latch holds q after.
  always @(posedge strobe) begin : comparator_model
    int  pad;
    int  position;
    int  trial;
    int  expected_trial;
    bit  reversed;
    bit  high;

    pad      = decision / 10;
    reversed = (decision % 10) >= 5;
    position = 4 - decision % 5;

    check(decision < DECISIONS, $sformatf("decision %0d beyond the last one", decision));
    check(clk == 1'b0, "strobe rises away from the falling edge");
    check(share && !sample && !pd && muxen && !done, "strobe outside a shared, powered step");

    if (decision < DECISIONS) begin
      trial          = trim_of(pad);
      expected_trial = tracked_code | (1 << position);

      check(en == pad_enable(pad),
            $sformatf("decision %0d: en = %b, %s alone expected", decision, en, pad_name(pad)));
      check(sel8 == (pad != 3), $sformatf("decision %0d: sel8 = %b", decision, sel8));
      check(swap == reversed, $sformatf("decision %0d: swap = %b", decision, swap));
      check(trial == expected_trial,
            $sformatf("decision %0d: %s trial %0d, %0d expected", decision, pad_name(pad),
                      trial, expected_trial));
      for (int other = 0; other < 4; other++)
        if (other != pad)
          check(trim_of(other) == (other < pad ? expected_code[other] : 16),
                $sformatf("decision %0d: %s holds %0d", decision, pad_name(other),
                          trim_of(other)));

      high = comparator(pad, trial, reversed);
      comp <= #(LATCH_DELAY) high;

      if (reversed ? !comparator(pad, expected_trial, reversed)
                   : comparator(pad, expected_trial, reversed))
        tracked_code = expected_trial;
      if (position == 0) begin
        if (!reversed)
          first_code[pad] = tracked_code;
        else
          searched[pad] = rounded_mean(first_code[pad], tracked_code);
        tracked_code = 0;
      end
    end
    decision++;
  end

  // ---- Protocol checks -------------------------------------------------------

  int pd_fall_cycle;
  bit first_sample;

  // Sample rises with the clock and falls with it, in the reference state.
  always @(sample)
    if (rst_n === 1'b1) begin
      check(sample == clk, "sample moves away from the matching clock edge");
      if (sample) begin
        check(!done, "sample rises after done");
        if (first_sample)
          check(cycle - pd_fall_cycle >= POWERUP_CYCLES,
                $sformatf("first sample %0d cycles after power-up", cycle - pd_fall_cycle));
        first_sample = 1'b0;
        #1;
        check(en == 8'd0 && !share && !strobe, "sample outside the reference state");
      end
    end

  always @(strobe)
    if (rst_n === 1'b1) begin
      check(strobe == !clk, "strobe moves away from the matching clock edge");
      check(!(strobe && done), "strobe rises after done");
    end

  always @(share)
    if (rst_n === 1'b1) begin
      check(clk == 1'b1, "share moves away from the rising edge");
      check(!(share && done), "share rises after done");
    end

  always @(en)
    if (rst_n === 1'b1 && !done)
      check(clk == 1'b1, "en moves away from the rising edge before done");

  always @(t4 or t8 or t16a or t16b)
    if (rst_n === 1'b1 && !done)
      check(clk == 1'b1, "a trim moves away from the rising edge before done");

  always @(negedge pd)
    if (rst_n === 1'b1)
      pd_fall_cycle = cycle;

  always @(negedge rst_n)
    first_sample = 1'b1;

  // Known outputs, and both instances alike apart from corrected trims
  always @(clk)
    if (rst_n === 1'b1) begin
      #1;
      check(unknown_count({en, t4, t8, t16a, t16b, sample, share, sel8, swap, muxen,
                           strobe, pd, done, fail}) == 0, "unknown output");
      check({en, sample, share, sel8, swap, muxen, strobe, pd, done, fail} ===
            {en_c, sample_c, share_c, sel8_c, swap_c, muxen_c, strobe_c, pd_c, done_c,
             fail_c}, "instances differ");
      if (!(done && corr_en))
        check({t4, t8, t16a, t16b} === {t4_c, t8_c, t16a_c, t16b_c},
              "instances differ in trims before correction");
    end

  // ---- Stimulus tasks --------------------------------------------------------

  task automatic check_reset_values();
    check(en == 8'd0 && en_c == 8'd0, "en in reset");
    check({t4, t8, t16a, t16b} == {4{5'd16}} && {t4_c, t8_c, t16a_c, t16b_c} == {4{5'd16}},
          "trims in reset");
    check({sample, share, strobe, sample_c, share_c, strobe_c} == 6'd0,
          "sample, share or strobe in reset");
    check(sel8 && sel8_c && !swap && !swap_c, "mux selection in reset");
    check(!muxen && !muxen_c && pd && pd_c, "mux or preamplifier on in reset");
    check(!done && !done_c && !fail && !fail_c, "done or fail in reset");
  endtask

  // Edges of the bench stay at least 5 ns away from clock edges.
  task automatic off_edge_delay();
    int delay;
    delay = pick(5, 45);
    if (pick(0, 1) == 1)
      delay += 50;
    @(posedge clk);
    #(delay);
  endtask

  task automatic enter_reset(input bit centred);
    off_edge_delay();
    rst_n = 1'b0;
    #1;
    check_reset_values();
    draw_core(centred);
    repeat (pick(1, 4)) @(posedge clk);
    #1;
    check_reset_values();
    off_edge_delay();
  endtask

  int cycles_low  = 1000000;
  int cycles_high = 0;
  int failed_runs = 0;

  task automatic calibrate(input bit centred);
    int cycles;

    corr_en = pick(0, 1);
    atten   = 7'(pick(0, 127));
    enter_reset(centred);
    rst_n  = 1'b1;

    cycles = 0;
    while (!done && cycles <= CYCLE_LIMIT + 50) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(done == 1'b1 && cycles <= CYCLE_LIMIT,
          $sformatf("done after %0d cycles", cycles));
    cycles_low  = (cycles < cycles_low)  ? cycles : cycles_low;
    cycles_high = (cycles > cycles_high) ? cycles : cycles_high;
    failed_runs += expected_fail;

    check(decision == DECISIONS, $sformatf("%0d decisions", decision));
    check(fail == expected_fail, $sformatf("fail = %b, %b expected", fail, expected_fail));
    check(pd && !muxen && !sample && !share && !strobe, "analog side active after done");
    for (int pad = 0; pad < 4; pad++)
      check(searched[pad] == expected_code[pad],
            $sformatf("tracked %s code %0d, reference %0d", pad_name(pad), searched[pad],
                      expected_code[pad]));

    // User control after done, with and without the correction
    for (int trial = 0; trial < ATTEN_TRIALS; trial++) begin
      repeat (pick(0, 2)) @(posedge clk);
      off_edge_delay();
      atten   = 7'(pick(0, 127));
      corr_en = pick(0, 1);
      #1;
      check(en == {atten[6], atten[6], atten[5:0]},
            $sformatf("en = %b for atten = %b", en, atten));
      for (int pad = 0; pad < 4; pad++) begin
        int plain;
        int corrected;
        plain     = corr_en ? clamp_code(expected_code[pad] - default_correction(pad))
                            : expected_code[pad];
        corrected = corr_en ? clamp_code(expected_code[pad] - test_correction(pad))
                            : expected_code[pad];
        check(trim_of(pad) == plain,
              $sformatf("%s trim %0d, %0d expected (c %.2f, offset %.2f, corr_en %b)",
                        pad_name(pad), trim_of(pad), plain, match[pad], offset[pad], corr_en));
        check(trim_corrected_of(pad) == corrected,
              $sformatf("%s corrected trim %0d, %0d expected", pad_name(pad),
                        trim_corrected_of(pad), corrected));
      end
    end

    // Nothing moves after done
    repeat (pick(5, 20)) @(posedge clk);
    check(done && decision == DECISIONS, "sequencer left done");
  endtask

  task automatic abort_calibration();
    enter_reset(1'b0);
    rst_n = 1'b1;
    repeat (pick(3, 130)) @(posedge clk);
  endtask

  // ---- Run -------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #5 rst_n = 1'b0;

    for (int run = 0; run < CALIBRATIONS; run++) begin
      if (run % ABORT_EVERY == ABORT_EVERY - 1)
        abort_calibration();
      calibrate(run % 10 == 0);
    end

    $display("calibrations = %0d", CALIBRATIONS);
    $display("calibrations_failing = %0d", failed_runs);
    $display("calibration_cycles_min = %0d", cycles_low);
    $display("calibration_cycles_max = %0d", cycles_high);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
