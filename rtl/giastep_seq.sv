module giastep_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       le,
  input  logic       pd,
  input  logic [5:0] code,
  output logic [5:0] b
);

  logic [5:0] latched;
  logic [1:0] awake;
  logic       clear_n;

  // code register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      latched <= 6'h3F;
    else if (le)
      latched <= code;

  // wake synchroniser, held powered down while pd is high
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      awake <= 2'b00;
    else
      awake <= {awake[0], 1'b1};

  // pd forces full attenuation without waiting for the clock
  assign b = (pd || !awake[1]) ? 6'h3F : latched;

endmodule
