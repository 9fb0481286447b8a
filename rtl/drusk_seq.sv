// Phase sequencer of the drusk readout channel.
`timescale 1ns / 1ps

module drusk_seq #(
  parameter int WAIT = 12  // wake-up wait in clock cycles
) (
  input  logic clk,
  input  logic pd,
  input  logic cmp,
  output logic jrst,
  output logic jtx,
  output logic rst,
  output logic sra,
  output logic ssa,
  output logic rda,
  output logic srb,
  output logic ssb,
  output logic rdb,
  output logic qrst,
  output logic latch,
  output logic dout,
  output logic valid
);

  localparam int SLOT = 20;

  if (WAIT < 8 || WAIT > 14) begin : g_wait_check
    $error("drusk_seq: WAIT must lie between 8 and 14");
  end

  // CLOCK GATE
  logic gclk;

  drusk_seq_clock_gate u_clock_gate (
    .clk (clk),
    .pd  (pd),
    .gclk(gclk)
  );

  // STATE
  logic       wake_meta, wake;   // synchronised release of pd
  logic       running;           // slots running
  logic [4:0] count;             // wait count from 1 at release, then slot cycle
  logic       pair_b;            // pair B samples in this slot

  logic       running_next, pair_b_next, dout_next, valid_next;
  logic [4:0] count_next;

  // Every flop except the synchroniser loads its reset value while wake is
  // low, so release of pd on a gclk edge cannot upset it.
  always_comb begin
    running_next = running;
    count_next   = count + 5'd1;
    pair_b_next  = pair_b;
    dout_next    = dout;
    valid_next   = valid;

    if (!wake) begin
      running_next = 1'b0;
      count_next   = '0;
      pair_b_next  = 1'b0;
      dout_next    = 1'b0;
      valid_next   = 1'b0;
    end else if (!running) begin
      if (count == 5'(WAIT)) begin
        running_next = 1'b1;
        count_next   = '0;
      end
    end else if (count == 5'(SLOT - 1)) begin
      count_next  = '0;
      pair_b_next = ~pair_b;
      dout_next   = cmp;
      valid_next  = valid || pair_b;  // the first pair-B slot is slot 1
    end
  end

  // REGISTERS AND OUTPUT DECODE
  // Outputs decode the next state, so each phase changes on the edge that
  // starts its cycle.
  always_ff @(posedge gclk or posedge pd) begin
    if (pd) begin
      wake_meta <= 1'b0;
      wake      <= 1'b0;
      running   <= 1'b0;
      count     <= '0;
      pair_b    <= 1'b0;
      jrst      <= 1'b1;
      jtx       <= 1'b1;
      rst       <= 1'b1;
      qrst      <= 1'b1;
      sra       <= 1'b0;
      ssa       <= 1'b0;
      rda       <= 1'b0;
      srb       <= 1'b0;
      ssb       <= 1'b0;
      rdb       <= 1'b0;
      latch     <= 1'b0;
      dout      <= 1'b0;
      valid     <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake      <= wake_meta;
      running   <= running_next;
      count     <= count_next;
      pair_b    <= pair_b_next;

      jrst  <= !wake || (running_next && count_next == 5'd0);
      jtx   <= !wake || (running_next && count_next == 5'd8);
      rst   <= !running_next || count_next <= 5'd3;
      qrst  <= !running_next || count_next <= 5'd1;
      sra   <= running_next && !pair_b_next && count_next <= 5'd6;
      ssa   <= running_next && !pair_b_next && count_next >= 5'd9 && count_next <= 5'd16;
      rdb   <= running_next && !pair_b_next && count_next >= 5'd2;
      srb   <= running_next && pair_b_next && count_next <= 5'd6;
      ssb   <= running_next && pair_b_next && count_next >= 5'd9 && count_next <= 5'd16;
      rda   <= running_next && pair_b_next && count_next >= 5'd2;
      latch <= running_next && count_next >= 5'd18;
      dout  <= dout_next;
      valid <= valid_next;
    end
  end

endmodule

// Synthesis replaces this module by an inverter and an AND2 kit cell with clk
// on its A input. Left to itself, ABC picks a NOR2B with clk on the inverted
// input, whose internal inverter toggles at the clock rate during power-down.
module drusk_seq_clock_gate (
  input  logic clk,
  input  logic pd,
  output logic gclk
);

  assign gclk = clk & ~pd;

endmodule
