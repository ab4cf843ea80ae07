`timescale 1ps/1ps

module ctrl_reset_tb;

  localparam longint CLOCK = 30517578;
  localparam longint REFERENCE = 34100000;

  logic clk = 1'bx, rst_n = 1'bx, en = 1'bx, cmp_i = 1'bx, cmp_r = 1'bx;
  wire park_i, ovf, valid;
  wire [4:0] code;

  ctrl dut (.*);

`ifdef GATE
  string sdf;
  initial
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, dut);
`endif

  int unknowns = 0;

  task automatic check(input string when);
    logic [7:0] outputs;
    int count;
    outputs = {valid, ovf, code, park_i};
    count = 0;
    foreach (outputs[k])
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        count++;
    unknowns += count;
    $display("%s: park_i %b code %b ovf %b valid %b, %0d unknown", when, park_i, code, ovf,
             valid, count);
  endtask

  initial begin
    // power-up with every input unknown, then reset asserted while the clocks and en are
    // still unknown or moving
    #1000 rst_n = 1'b0;
    repeat (4) begin
      #1000 {clk, cmp_i, cmp_r, en} = 4'b1010;
      #1000 {clk, cmp_i, cmp_r, en} = 4'bxxxx;
      #1000 {clk, cmp_i, cmp_r, en} = 4'b0101;
      #1000 {clk, cmp_i, cmp_r, en} = 4'bxxxx;
    end
    #1000;
    check("in reset, inputs unknown");

    // inputs settle before reset is released
    {clk, cmp_i, cmp_r, en} = 4'b0000;
    #1000;
    check("in reset, inputs known");
    rst_n = 1'b1;
    #(CLOCK / 3);
    fork
      repeat (6) begin
        #(CLOCK / 2) clk = 1'b1;
        #(CLOCK / 2) clk = 1'b0;
      end
      repeat (5) begin
        #(REFERENCE / 2) cmp_r = 1'b1;
        #(REFERENCE / 2) cmp_r = 1'b0;
      end
    join
    check("after reset, en low");

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
