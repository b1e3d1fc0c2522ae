module garbled(y, a);
  output y;
  wire y;
  input a;
  wire a;
  sg13g2_inv_1 inverter (
    .A(a),
    .Y(y
  ;
endmodule
