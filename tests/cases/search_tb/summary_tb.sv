// ----------------------------------------------------------------------------
// summary_tb.sv  prints a known bench summary
// ----------------------------------------------------------------------------
module summary_tb;
  initial begin
    $display("FAIL case 7 (code 7 on target): no done");
    $display("failures = 1");
    $display("cases = %0d", 388);
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
