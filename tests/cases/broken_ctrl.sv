module ctrl (
  input  logic clk,
  output logic q
);
  always_ff @(posedge clk)
    q <= undeclared_net;
endmodule
