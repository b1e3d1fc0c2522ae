module unknown(y, a);
  output y;
  wire y;
  input a;
  wire a;
  sg13g2_inv_99 inverter (
    .A(a),
    .Y(y)
  );
endmodule
