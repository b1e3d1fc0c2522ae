module missing(q, clk, d);
  output q;
  wire q;
  input clk;
  wire clk;
  input d;
  wire d;
  wire q_n;
  sg13g2_dfrbp_1 flop (
    .CLK(clk),
    .D(d),
    .Q(q),
    .Q_N(q_n)
  );
endmodule
