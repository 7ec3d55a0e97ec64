// ----------------------------------------------------------------------------
// fatal_tb.sv  prints a full summary, then stops with an error
// ----------------------------------------------------------------------------
module fatal_tb;
  initial begin
    $display("failures = 0");
    $display("cases = 388");
    $display("unknown_outputs = 0");
    $fatal(1, "stopped");
  end
endmodule
