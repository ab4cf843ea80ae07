`timescale 1ps/1ps

// Second top level beside ctrl_tb, which ends the run and so closes the dump.
module ctrl_dump;

  string path;
  longint start;

  initial begin
    if (!$value$plusargs("vcd=%s", path) || !$value$plusargs("dump_start=%d", start))
      $fatal(1, "no +vcd=FILE or +dump_start=PS");
    #(start);
    $dumpfile(path);

    // the control's nets and the ports of its cells
    $dumpvars(2, ctrl_tb.dut);
  end

endmodule
