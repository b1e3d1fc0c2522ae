module joined(y, a);
  output y;
  wire y;
  input a;
  wire a;

  assign y = a;
endmodule
