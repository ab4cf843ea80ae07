module ctrl(clk, rst_n, cmp_i, cmp_r, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input cmp_i;
  wire cmp_i;
  input cmp_r;
  wire cmp_r;
  output q;
  wire q;
  wire half;
  wire _0_;
  wire _1_;
  tiny_dff _2_ (
    .CLK(cmp_i),
    .D(_0_),
    .Q(half),
    .RESET_B(rst_n)
  );
  tiny_nand _3_ (
    .A(_1_),
    .Y(_0_)
  );
  tiny_dff _4_ (
    .CLK(clk),
    .D(half),
    .Q(q),
    .RESET_B(rst_n)
  );
  assign _1_ = half;
endmodule
