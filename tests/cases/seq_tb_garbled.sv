// Input for tests/test_seq_tb.py: a sequencer source that does not compile.
module giastep_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       le,
  input  logic       pd,
  input  logic [5:0] code,
  output logic [5:0] b
);
  assign b = = 6'h3F;
endmodule
