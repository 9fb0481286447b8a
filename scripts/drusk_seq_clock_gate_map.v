module drusk_seq_clock_gate (
  input  clk,
  input  pd,
  output gclk
);

  wire pd_n;

  sg13g2_inv_1 u_pd_inv (
    .A(pd),
    .Y(pd_n)
  );

  sg13g2_and2_1 u_and (
    .A(clk),
    .B(pd_n),
    .X(gclk)
  );

endmodule
