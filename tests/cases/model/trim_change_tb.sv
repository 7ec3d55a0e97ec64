// ----------------------------------------------------------------------------
// trim_change_tb.sv  trim code changes while running and while stopped
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module trim_change_tb;

  // T/2 = 0.1 V * C(k) / 5 uA + 2 * 5 ns + 5 ns = 95 + 0.5*k ns, with
  // C(k) = 4 pF + k * 25 fF; the first half after release is 50 + 0.25*k ns.
  logic       en = 1'b0;
  logic [6:0] t  = 7'd10;
  logic       clk;

  pc_model #(
    .I_RAMP(5.0e-6), .I_THR(5.0e-6), .R_T(20.0e3), .C0(4.0e-12), .CP(0.0),
    .C_B0(25.0e-15), .C_B1(50.0e-15), .C_B2(0.1e-12), .C_B3(0.2e-12), .C_B4(0.4e-12),
    .C_B5(0.8e-12), .C_B6(1.6e-12),
    .S_SLOW(0.6e6), .T_D_SLOW(5.0e-9), .S_FAST(1.2e6), .T_D_FAST(5.0e-9),
    .T_REC_0(5.0e-9), .T_REC_64(5.0e-9), .T_REC_127(5.0e-9),
    .G_0(0.0), .G_64(0.0), .G_127(0.0), .T_RUN(1.0e-6)
  ) model (
    .en(en), .t(t), .vdd(1.2), .temp(27.0), .clk(clk)
  );

  always @(posedge clk) if ($realtime > 0) $display("rise %.4f", $realtime);
  always @(negedge clk) if ($realtime > 0) $display("fall %.4f", $realtime);

  initial begin
    #10 en = 1'b1;

    // during the release timer the register is transparent
    #500 t = 7'd20;
    repeat (2) @(posedge clk);

    // 1 ns into a high phase: C grows at once
    #1 t = 7'd40;
    repeat (2) @(posedge clk);

    // 1 ns into a low phase: C shrinks at once
    @(negedge clk);
    #1 t = 7'd5;
    repeat (3) @(posedge clk);

    // stopped again
    #1 en = 1'b0;
    @(negedge clk);
    #100 t = 7'd30;
    #100 en = 1'b1;
    repeat (2) @(posedge clk);

    #1 $display("end");
    $finish;
  end

endmodule
