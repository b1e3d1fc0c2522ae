// one inverted register bit, pins written out of the cells' order
module register(q, clk, rst_n, d);
  output [1:0] q;
  wire [1:0] q;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  wire d_n;
  wire q_n;
  wire spare;

  sg13g2_inv_1 inverter (
    .Y(d_n),
    .A(d)
  );
  sg13g2_dfrbp_1 flop (
    .RESET_B(rst_n),
    .D(d_n),
    .Q_N(q_n),
    .CLK(clk),
    .Q(q[0])
  );
  sg13g2_inv_1 \output.buffer  (
    .A(q_n),
    .Y(q[1])
  );
  sg13g2_inv_1 spare_inverter (
    .A(1'b1),
    .Y(spare)
  );
endmodule
