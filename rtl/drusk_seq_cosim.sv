// Icarus top of drusk_seq for ngspice d_cosim, not for synthesis.
`timescale 1ns / 1ps

module drusk_seq_cosim #(
  parameter int WAIT = 12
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

  // d_cosim applies the input levels of time 0 before any process waits on
  // them, so pd held high from the start gives no edge and every flop stays
  // unknown. A 1 ps delay turns those levels into edges.
  logic clk_in, pd_in, cmp_in;

  assign #0.001 clk_in = clk;
  assign #0.001 pd_in  = pd;
  assign #0.001 cmp_in = cmp;

  drusk_seq #(
    .WAIT(WAIT)
  ) u_seq (
    .clk  (clk_in),
    .pd   (pd_in),
    .cmp  (cmp_in),
    .jrst (jrst),
    .jtx  (jtx),
    .rst  (rst),
    .sra  (sra),
    .ssa  (ssa),
    .rda  (rda),
    .srb  (srb),
    .ssb  (ssb),
    .rdb  (rdb),
    .qrst (qrst),
    .latch(latch),
    .dout (dout),
    .valid(valid)
  );

endmodule
