// Self-checking testbench of drusk_seq against a reference model of the slot timing.
`timescale 1ns / 1ps

module seq_tb;

  parameter int WAIT = 12;
  parameter int EPISODES = 60;

  localparam int PERIOD = 50;                // ns, 20 MHz
  localparam int SLOT = 20;                  // cycles
  localparam int FIRST_SLOT = WAIT + 3;      // gated edge after release that starts slot 0
  localparam int OUTPUTS = 13;

  // DEVICE UNDER TEST
  logic clk = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic jrst, jtx, rst, sra, ssa, rda, srb, ssb, rdb, qrst, latch, dout, valid;

`ifdef GATES
  drusk_seq dut (
`else
  drusk_seq #(
    .WAIT(WAIT)
  ) dut (
`endif
    .*
  );

  function automatic string output_name(input int index);
    case (index)
      12: return "jrst";
      11: return "jtx";
      10: return "rst";
      9:  return "sra";
      8:  return "ssa";
      7:  return "rda";
      6:  return "srb";
      5:  return "ssb";
      4:  return "rdb";
      3:  return "qrst";
      2:  return "latch";
      1:  return "dout";
      default: return "valid";
    endcase
  endfunction

  // SLOT TABLE
  // One row per phase and one character per slot cycle, cycle 0 on the left.
  // SR and SS act on the pair that samples in the slot, RD on the other pair.
  //                                    cycle  0         1
  //                                           01234567890123456789
  localparam logic [8*SLOT-1:0] TABLE_JRST  = "#-------------------";
  localparam logic [8*SLOT-1:0] TABLE_JTX   = "--------#-----------";
  localparam logic [8*SLOT-1:0] TABLE_RST   = "####----------------";
  localparam logic [8*SLOT-1:0] TABLE_QRST  = "##------------------";
  localparam logic [8*SLOT-1:0] TABLE_SR    = "#######-------------";
  localparam logic [8*SLOT-1:0] TABLE_SS    = "---------########---";
  localparam logic [8*SLOT-1:0] TABLE_RD    = "--##################";
  localparam logic [8*SLOT-1:0] TABLE_LATCH = "------------------##";

  function automatic logic in_table(input logic [8*SLOT-1:0] row, input int cycle);
    return row[8*(SLOT-1-cycle) +: 8] == "#";
  endfunction

  // REFERENCE MODEL
  // The model counts edges of the gated clock (clk and not pd) since pd fell.
  // The first two edges only synchronise the release, JRST and JTX fall on
  // the third, and slot 0 starts WAIT edges later. Pair A samples in even
  // slots. DOUT takes CMP on the first edge of every slot from slot 1, and
  // VALID rises with slot 2, whose DOUT is the bit of jot 0.
  //
  // A release while clk is high, or on its rising edge, gives a gated edge
  // that coincides with the removal of the flops' reset. That edge may or may
  // not count, so such an episode is also compared with a timeline one edge
  // later and is charged with the better of the two.
  wire  model_clock = clk & ~pd;
  int   edges = 0;
  logic held [2] = '{1'b0, 1'b0};             // CMP taken at the last slot start, per timeline
  bit   uncertain = 1'b0;
  int   release_time = -1;

  function automatic logic [OUTPUTS-1:0] expected(input int count, input logic bit_held);
    int   since, slot, cycle;
    logic pair_b;

    if (pd !== 1'b0 || count < 3)
      return {3'b111, 6'b000000, 1'b1, 3'b000};   // jrst, jtx, rst and qrst high
    if (count < FIRST_SLOT)
      return {3'b001, 6'b000000, 1'b1, 3'b000};   // rst and qrst high

    since  = count - FIRST_SLOT;
    slot   = since / SLOT;
    cycle  = since % SLOT;
    pair_b = slot % 2;
    return {in_table(TABLE_JRST, cycle),
            in_table(TABLE_JTX, cycle),
            in_table(TABLE_RST, cycle),
            in_table(TABLE_SR, cycle) && !pair_b,
            in_table(TABLE_SS, cycle) && !pair_b,
            in_table(TABLE_RD, cycle) && pair_b,
            in_table(TABLE_SR, cycle) && pair_b,
            in_table(TABLE_SS, cycle) && pair_b,
            in_table(TABLE_RD, cycle) && !pair_b,
            in_table(TABLE_QRST, cycle),
            in_table(TABLE_LATCH, cycle),
            slot >= 1 ? bit_held : 1'b0,
            slot >= 2};
  endfunction

  function automatic string describe(input int count);
    if (pd !== 1'b0) return "power-down";
    if (count < 3) return $sformatf("gated edge %0d after release", count);
    if (count < FIRST_SLOT) return $sformatf("wait, gated edge %0d", count);
    return $sformatf("slot %0d cycle %0d", (count - FIRST_SLOT) / SLOT,
                     (count - FIRST_SLOT) % SLOT);
  endfunction

  // COVERAGE COUNTS
  int pd_in_sync = 0, pd_in_wait = 0, pd_in_slot = 0, pd_at_slot_start = 0;
  int bits_zero = 0, bits_one = 0, bits_valid = 0;
  int releases_on_edge = 0, releases_clock_high = 0, releases_clock_low = 0, short_pulses = 0;
  int uncertain_counted = 0, uncertain_missed = 0;

  always @(negedge pd) begin
    release_time = $time;
    uncertain = clk === 1'b1;
  end

  always @(posedge clk)
    if ($time == release_time) uncertain = 1'b1;

  // A gated edge in the same time step as the rise of pd is not counted,
  // whichever of the two is seen first.
  always @(posedge model_clock)
    if (pd === 1'b0) begin
      edges++;
      for (int late = 0; late < 2; late++)
        if (edges - late >= FIRST_SLOT + SLOT && (edges - late - FIRST_SLOT) % SLOT == 0)
          held[late] = cmp;
      if (edges >= FIRST_SLOT + SLOT && (edges - FIRST_SLOT) % SLOT == 0) begin
        if (cmp) bits_one++;
        else bits_zero++;
        if (edges >= FIRST_SLOT + 2 * SLOT) bits_valid++;
      end
    end

  // COMPARISON
  // Stimulus moves only on whole nanoseconds, and every output is compared
  // 0.5 ns after each change of clk or pd, so each state that the outputs
  // hold is seen. Mismatches are kept per episode and timeline until the
  // next rise of pd.
  int    samples = 0, mismatches = 0, reported = 0;
  int    episode_mismatches [2] = '{0, 0};
  string first_mismatch [2] = '{"", ""};

  task automatic compare();
    logic [OUTPUTS-1:0] got, want;

    got = {jrst, jtx, rst, sra, ssa, rda, srb, ssb, rdb, qrst, latch, dout, valid};
    samples++;
    for (int late = 0; late < 2; late++) begin
      want = expected(edges - late, held[late]);
      for (int i = OUTPUTS - 1; i >= 0; i--)
        if (got[i] !== want[i]) begin
          episode_mismatches[late]++;
          if (first_mismatch[late] == "")
            first_mismatch[late] = $sformatf("%0.1f ns: %s is %b, model %b (%s)", $realtime,
                                             output_name(i), got[i], want[i],
                                             describe(edges - late));
        end
    end
  endtask

  task automatic close_episode();
    int kept;

    kept = uncertain && episode_mismatches[1] < episode_mismatches[0];
    if (uncertain && kept) uncertain_missed++;
    else if (uncertain) uncertain_counted++;
    mismatches += episode_mismatches[kept];
    if (episode_mismatches[kept] > 0 && reported < 20) begin
      reported++;
      $display("%0d mismatches in the episode released at %0d ns, the first at %s",
               episode_mismatches[kept], release_time, first_mismatch[kept]);
    end
    episode_mismatches = '{0, 0};
    first_mismatch = '{"", ""};
  endtask

  bit checking = 1'b0;

  always @(clk or pd)
    if (checking) begin
      #0.5;
      compare();
    end

  always @(posedge pd) begin
    if (edges <= 2) pd_in_sync++;
    else if (edges < FIRST_SLOT) pd_in_wait++;
    else if ((edges - FIRST_SLOT) % SLOT == 0) pd_at_slot_start++;
    else pd_in_slot++;
    edges = 0;
    if (checking) close_episode();
    checking = 1'b1;
  end

  // STIMULUS
  int stimulus_seed, cmp_seed;

  function automatic int pick(input int range);
    return $unsigned($random(stimulus_seed)) % range;
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // CMP moves once a cycle, never on a rising clock edge
  always @(posedge clk) begin
    int draw;

    draw = $random(cmp_seed);
    #(1 + $unsigned(draw) % (PERIOD - 2));
    cmp = draw[16];
  end

  task automatic episode(input bit long_run);
    int hold_ns, run_ns, choice;

    // power-down
    choice = pick(10);
    if (choice < 3) hold_ns = 1 + pick(4);
    else if (choice < 7) hold_ns = 5 + pick(4 * PERIOD);
    else hold_ns = 4 * PERIOD + pick(40 * PERIOD);
    if (hold_ns < 5) short_pulses++;
    pd = 1'b1;
    #(hold_ns);

    // release on a rising edge, while clk is high or low, or where the hold ends
    // A release on a falling edge would give a gated pulse of no width, so it is
    // moved by 1 ns.
    choice = hold_ns < 5 ? 3 : pick(4);
    case (choice)
      0: @(posedge clk);
      1: begin
        @(posedge clk);
        #(1 + pick(PERIOD / 2 - 1));
      end
      2: begin
        @(negedge clk);
        #(1 + pick(PERIOD / 2 - 1));
      end
      default: if ($time % PERIOD == 0) #1;
    endcase
    if (choice == 0) releases_on_edge++;
    else if (clk) releases_clock_high++;
    else releases_clock_low++;
    pd = 1'b0;

    // run to the next power-down, sometimes on a rising edge
    choice = pick(10);
    if (long_run) run_ns = PERIOD * (FIRST_SLOT + 8 * SLOT) + pick(PERIOD * SLOT);
    else if (choice < 2) run_ns = pick(3 * PERIOD);
    else if (choice < 4) run_ns = pick((FIRST_SLOT + 1) * PERIOD);
    else if (choice < 8) run_ns = PERIOD * FIRST_SLOT + pick(5 * SLOT * PERIOD);
    else run_ns = PERIOD * (FIRST_SLOT + 6 * SLOT) + pick(6 * SLOT * PERIOD);
    #(run_ns);
    if (pick(6) == 0) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", stimulus_seed)) stimulus_seed = 1;
    cmp_seed = stimulus_seed + 1000;

    #2;
    episode(1'b1);
    repeat (EPISODES) episode(1'b0);
    episode(1'b1);
    pd = 1'b1;
    #10;

    $display("power-down asserted: %0d in the synchroniser, %0d in the wait, %0d in a slot",
             pd_in_sync, pd_in_wait, pd_in_slot + pd_at_slot_start);
    $display("power-down asserted on a slot start: %0d", pd_at_slot_start);
    $display("releases: %0d on a rising edge, %0d with clk high, %0d with clk low",
             releases_on_edge, releases_clock_high, releases_clock_low);
    $display("power-down pulses under 5 ns: %0d", short_pulses);
    $display("releases with clk high or on its edge: %0d counted the release edge, %0d did not",
             uncertain_counted, uncertain_missed);
    $display("bits: %0d zeros, %0d ones, %0d valid", bits_zero, bits_one, bits_valid);
    if (pd_in_sync < 3 || pd_in_wait < 3 || pd_in_slot < 3 || releases_on_edge < 3 ||
        releases_clock_high < 3 || releases_clock_low < 3 || short_pulses < 3 ||
        bits_zero < 20 || bits_one < 20 || bits_valid < 20)
      $fatal(1, "stimulus missed a case, change the seed or the episode count");
    $display("result: wait %0d samples %0d mismatches %0d", WAIT, samples, mismatches);
    $finish;
  end

endmodule
