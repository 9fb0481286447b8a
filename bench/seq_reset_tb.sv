// Reset test of drusk_seq: outputs must be known from the rise of pd on.
`timescale 1ns / 1ps

module seq_reset_case #(
  parameter int  CLOCK_FROM = 0,         // ns, clk unknown before
  parameter bit  PD_LOW_BEFORE = 1'b0,   // pd low, not unknown, before the reset
  parameter int  RESET_AT = 100,         // ns
  parameter int  RELEASE_AT = 1000,      // ns
  parameter bit  CMP_KNOWN = 1'b0,       // CMP known before the release
  parameter int  SEED = 1,
  parameter int  STOP_AT = 10000         // ns
) (
  output int unknowns
);

  localparam int PERIOD = 50;

  logic clk = 1'bx;
  logic pd = 1'bx;
  logic cmp = 1'bx;
  logic jrst, jtx, rst, sra, ssa, rda, srb, ssb, rdb, qrst, latch, dout, valid;
  logic [12:0] outputs;
  int seed = SEED;

  drusk_seq dut (.*);

  assign outputs = {jrst, jtx, rst, sra, ssa, rda, srb, ssb, rdb, qrst, latch, dout, valid};

  // STIMULUS
  initial begin
    #(CLOCK_FROM);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    if (PD_LOW_BEFORE) pd = 1'b0;
    #(RESET_AT);
    pd = 1'b1;
    #(RELEASE_AT - RESET_AT);
    pd = 1'b0;
  end

  initial begin
    if (!CMP_KNOWN) #(RELEASE_AT);
    forever begin
      cmp = $random(seed);
      #(PERIOD / 2 + 7);
    end
  end

  // COUNT
  initial begin
    unknowns = 0;
    #(RESET_AT);
    #0.5;
    while ($time < STOP_AT) begin
      for (int i = 0; i < 13; i++)
        if ($isunknown(outputs[i])) unknowns++;
      #1;
    end
  end

endmodule

module seq_reset_tb;

  localparam int STOP_AT = 12000;        // ns, eight slots after the last release

  int unknowns [5];

  // clk and cmp unknown, pd goes from unknown to high, clk starts in power-down
  seq_reset_case #(
    .CLOCK_FROM(500), .RESET_AT(100), .RELEASE_AT(1013), .SEED(1), .STOP_AT(STOP_AT)
  ) u_case0 (unknowns[0]);

  // clk running, pd and cmp unknown before the reset, release on a rising edge
  seq_reset_case #(
    .CLOCK_FROM(0), .RESET_AT(237), .RELEASE_AT(1125), .SEED(2), .STOP_AT(STOP_AT)
  ) u_case1 (unknowns[1]);

  // flops unknown and clocked while pd is low, then a 3 ns pulse of pd as the reset
  seq_reset_case #(
    .CLOCK_FROM(0), .PD_LOW_BEFORE(1'b1), .RESET_AT(412), .RELEASE_AT(415), .CMP_KNOWN(1'b1),
    .SEED(3), .STOP_AT(STOP_AT)
  ) u_case2 (unknowns[2]);

  // clk starts late in power-down, release while clk is high
  seq_reset_case #(
    .CLOCK_FROM(800), .RESET_AT(50), .RELEASE_AT(990), .SEED(4), .STOP_AT(STOP_AT)
  ) u_case3 (unknowns[3]);

  // pd held low while clk and cmp are unknown, reset while clk is unknown
  seq_reset_case #(
    .CLOCK_FROM(300), .PD_LOW_BEFORE(1'b1), .RESET_AT(160), .RELEASE_AT(2010), .SEED(5),
    .STOP_AT(STOP_AT)
  ) u_case4 (unknowns[4]);

  initial begin
    #(STOP_AT + 1);
    for (int i = 0; i < 5; i++)
      $display("case %0d: %0d unknown output samples", i, unknowns[i]);
    $display("result: unknowns %0d",
             unknowns[0] + unknowns[1] + unknowns[2] + unknowns[3] + unknowns[4]);
    $finish;
  end

endmodule
