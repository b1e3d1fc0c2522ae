module aliases(y, z, a);
  output y;
  wire y;
  output z;
  wire z;
  input a;
  wire a;
  wire inner;
  wire low;

  assign low = 1'b0;
  assign y = inner;
  sg13g2_inv_1 first (
    .A(a),
    .Y(inner)
  );
  sg13g2_inv_1 second (
    .A(low),
    .Y(z)
  );
endmodule
