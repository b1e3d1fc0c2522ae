module unconnected(q, clk, rst_n, d);
  output q;
  wire q;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  sg13g2_dfrbp_1 flop (
    .CLK(clk),
    .D(d),
    .Q(q),
    .Q_N(),
    .RESET_B(rst_n)
  );
endmodule
