module drusk_seq (
  input  VDDD,
  input  VSS,
  input  CLK,
  input  PD,
  input  CMP,
  output JRST,
  output JTX,
  output RST,
  output SRA,
  output SSA,
  output RDA,
  output SRB,
  output SSB,
  output RDB,
  output QRST,
  output LATCH,
  output DOUT,
  output VALID
);

  drusk_seq_core u_core (
    .clk  (CLK),
    .pd   (PD),
    .cmp  (CMP),
    .jrst (JRST),
    .jtx  (JTX),
    .rst  (RST),
    .sra  (SRA),
    .ssa  (SSA),
    .rda  (RDA),
    .srb  (SRB),
    .ssb  (SSB),
    .rdb  (RDB),
    .qrst (QRST),
    .latch(LATCH),
    .dout (DOUT),
    .valid(VALID)
  );

endmodule
