// in = {cmp_r, cmp_i, en, rst_n, clk}, out = {valid, ovf, code[4:0], park_i}
module ctrl_wrap (
  input  wire [4:0] in,
  output wire [7:0] out
);

  ctrl core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .en     (in[2]),
    .cmp_i  (in[3]),
    .cmp_r  (in[4]),
    .park_i (out[0]),
    .code   (out[5:1]),
    .ovf    (out[6]),
    .valid  (out[7])
  );

endmodule
