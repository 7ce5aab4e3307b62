// ============================================================================
// sequencer_reset_tb.sv  Unknown outputs of the sequencer around reset
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

  // ---- Settings --------------------------------------------------------------

  localparam int SEED      = 2718;
  localparam int EPISODES  = 60;
  localparam int DONE_WAIT = 250;

  // ---- Signals ---------------------------------------------------------------

  logic       clk     = 1'b0;
  logic       rst_n   = 1'bx;
  logic [6:0] atten   = 7'bx;
  logic       comp    = 1'bx;
  logic       corr_en = 1'bx;

  logic [7:0] en;
  logic [4:0] t4;
  logic [4:0] t8;
  logic [4:0] t16a;
  logic [4:0] t16b;
  logic       sample;
  logic       share;
  logic       sel8;
  logic       swap;
  logic       muxen;
  logic       strobe;
  logic       pd;
  logic       done;
  logic       fail;

  always #50 clk = ~clk;

  sequencer dut (
    .clk, .rst_n, .atten, .comp, .corr_en,
    .en, .t4, .t8, .t16a, .t16b,
    .sample, .share, .sel8, .swap, .muxen, .strobe, .pd, .done, .fail
  );

  // ---- Bookkeeping -----------------------------------------------------------

  int seed     = SEED;
  int unknowns = 0;
  int samples  = 0;
  int finished = 0;
  bit counting = 1'b0;

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Icarus 13 misreads $isunknown on long concatenations, so bits are counted.
  function automatic int unknown_count(input logic [63:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // Every output bit, 1 ns after each clock edge and each input change
  task automatic count_unknowns();
    int found;
    found = unknown_count({en, t4, t8, t16a, t16b, sample, share, sel8, swap, muxen,
                           strobe, pd, done, fail});
    samples++;
    if (found != 0 && unknowns < 20)
      $display("unknown output bits: %0d at %t", found, $realtime);
    unknowns += found;
  endtask

  always @(clk)
    if (counting) begin
      #1;
      count_unknowns();
    end

  // ---- Inputs ----------------------------------------------------------------

  // The latch powers up unknown and settles on its first strobe.
  always @(posedge strobe) begin
    #(pick(2, 20));
    comp = pick(0, 1);
  end

  task automatic off_edge_delay();
    int delay;
    delay = pick(5, 45);
    if (pick(0, 1) == 1)
      delay += 50;
    @(posedge clk);
    #(delay);
  endtask

  task automatic user_inputs();
    atten   = 7'(pick(0, 127));
    corr_en = pick(0, 1);
    #1;
    if (counting)
      count_unknowns();
  endtask

  // Reset with the other inputs unknown, then a run that is cut short or
  // goes past done. Half the runs leave atten and corr_en unknown for part
  // of the calibration, which must not reach the outputs.
  task automatic episode();
    bit late_user;
    bit full;
    int user_cycle;
    int stop_cycle;

    off_edge_delay();
    rst_n    = 1'b0;
    counting = 1'b1;
    atten    = 7'bx;
    comp     = 1'bx;
    corr_en  = 1'bx;
    repeat (pick(1, 4)) @(posedge clk);
    off_edge_delay();

    late_user  = pick(0, 1);
    full       = pick(0, 2) != 0;
    user_cycle = late_user ? pick(1, 110) : 0;
    stop_cycle = full ? DONE_WAIT : pick(1, 120);
    if (!late_user)
      user_inputs();
    rst_n = 1'b1;

    for (int cycle = 0; cycle < stop_cycle && !done; cycle++) begin
      if (late_user && cycle == user_cycle) begin
        off_edge_delay();
        user_inputs();
      end else begin
        @(posedge clk);
      end
    end

    if (done) begin
      finished++;
      repeat (pick(2, 8)) begin
        repeat (pick(0, 3)) @(posedge clk);
        off_edge_delay();
        user_inputs();
      end
    end
  endtask

  // ---- Run -------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int run = 0; run < EPISODES; run++)
      episode();

    $display("episodes = %0d", EPISODES);
    $display("episodes_done = %0d", finished);
    $display("output_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
