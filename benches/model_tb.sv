// ----------------------------------------------------------------------------
// model_tb.sv  model at every code, then one trim search on it
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

`define MODEL_PARAMETERS \
  .I_RAMP(I_RAMP), .I_THR(I_THR), .R_T(R_T), .C0(C0), .CP(CP), .C_B0(C_B0), .C_B1(C_B1), \
  .C_B2(C_B2), .C_B3(C_B3), .C_B4(C_B4), .C_B5(C_B5), .C_B6(C_B6), .S_SLOW(S_SLOW), \
  .T_D_SLOW(T_D_SLOW), .S_FAST(S_FAST), .T_D_FAST(T_D_FAST), .T_REC_0(T_REC_0), \
  .T_REC_64(T_REC_64), .T_REC_127(T_REC_127), .G_0(G_0), .G_64(G_64), .G_127(G_127), \
  .DV_LOSS_0(DV_LOSS_0), .DV_LOSS_64(DV_LOSS_64), .DV_LOSS_127(DV_LOSS_127), .T_RUN(T_RUN), \
  .T_REF(T_REF), .V_REF(V_REF), .R_T_TC1(R_T_TC1), .R_T_TC2(R_T_TC2), .R_T_VC1(R_T_VC1), \
  .R_T_VC2(R_T_VC2), .C_TC1(C_TC1), .C_TC2(C_TC2), .C_VC1(C_VC1), .C_VC2(C_VC2), \
  .I_RAMP_TC1(I_RAMP_TC1), .I_RAMP_TC2(I_RAMP_TC2), .I_RAMP_VC1(I_RAMP_VC1), \
  .I_RAMP_VC2(I_RAMP_VC2), .I_THR_TC1(I_THR_TC1), .I_THR_TC2(I_THR_TC2), \
  .I_THR_VC1(I_THR_VC1), .I_THR_VC2(I_THR_VC2), .T_D_TC1(T_D_TC1), .T_D_TC2(T_D_TC2), \
  .T_D_VC1(T_D_VC1), .T_D_VC2(T_D_VC2), .T_REC_0_TC1(T_REC_0_TC1), .T_REC_0_TC2(T_REC_0_TC2), \
  .T_REC_0_VC1(T_REC_0_VC1), .T_REC_0_VC2(T_REC_0_VC2), .T_REC_127_TC1(T_REC_127_TC1), \
  .T_REC_127_TC2(T_REC_127_TC2), .T_REC_127_VC1(T_REC_127_VC1), \
  .T_REC_127_VC2(T_REC_127_VC2), .G_0_TC1(G_0_TC1), .G_0_TC2(G_0_TC2), .G_0_VC1(G_0_VC1), \
  .G_0_VC2(G_0_VC2), .G_127_TC1(G_127_TC1), .G_127_TC2(G_127_TC2), .G_127_VC1(G_127_VC1), \
  .G_127_VC2(G_127_VC2), .DV_LOSS_0_TC1(DV_LOSS_0_TC1), .DV_LOSS_0_TC2(DV_LOSS_0_TC2), \
  .DV_LOSS_0_VC1(DV_LOSS_0_VC1), .DV_LOSS_0_VC2(DV_LOSS_0_VC2), \
  .DV_LOSS_127_TC1(DV_LOSS_127_TC1), .DV_LOSS_127_TC2(DV_LOSS_127_TC2), \
  .DV_LOSS_127_VC1(DV_LOSS_127_VC1), .DV_LOSS_127_VC2(DV_LOSS_127_VC2)

module model_tb #(
  parameter real I_RAMP          = 5.00e-6,
  parameter real I_THR           = 5.00e-6,
  parameter real R_T             = 20.0e3,
  parameter real C0              = 4.15e-12,
  parameter real CP              = 0.10e-12,
  parameter real C_B0            = 25.0e-15,
  parameter real C_B1            = 50.0e-15,
  parameter real C_B2            = 0.10e-12,
  parameter real C_B3            = 0.20e-12,
  parameter real C_B4            = 0.40e-12,
  parameter real C_B5            = 0.80e-12,
  parameter real C_B6            = 1.60e-12,
  parameter real S_SLOW          = 0.64e6,
  parameter real T_D_SLOW        = 4.9e-9,
  parameter real S_FAST          = 1.16e6,
  parameter real T_D_FAST        = 4.6e-9,
  parameter real T_REC_0         = 5.2e-9,
  parameter real T_REC_64        = 5.2e-9,
  parameter real T_REC_127       = 5.2e-9,
  parameter real G_0             = 0.01,
  parameter real G_64            = 0.01,
  parameter real G_127           = 0.01,
  parameter real DV_LOSS_0       = 0.0,
  parameter real DV_LOSS_64      = 0.0,
  parameter real DV_LOSS_127     = 0.0,
  parameter real T_RUN           = 4.0e-6,
  parameter real T_REF           = 27.0,
  parameter real V_REF           = 1.2,
  parameter real R_T_TC1         = 0.0,
  parameter real R_T_TC2         = 0.0,
  parameter real R_T_VC1         = 0.0,
  parameter real R_T_VC2         = 0.0,
  parameter real C_TC1           = 0.0,
  parameter real C_TC2           = 0.0,
  parameter real C_VC1           = 0.0,
  parameter real C_VC2           = 0.0,
  parameter real I_RAMP_TC1      = 0.0,
  parameter real I_RAMP_TC2      = 0.0,
  parameter real I_RAMP_VC1      = 0.0,
  parameter real I_RAMP_VC2      = 0.0,
  parameter real I_THR_TC1       = 0.0,
  parameter real I_THR_TC2       = 0.0,
  parameter real I_THR_VC1       = 0.0,
  parameter real I_THR_VC2       = 0.0,
  parameter real T_D_TC1         = 0.0,
  parameter real T_D_TC2         = 0.0,
  parameter real T_D_VC1         = 0.0,
  parameter real T_D_VC2         = 0.0,
  parameter real T_REC_0_TC1     = 0.0,
  parameter real T_REC_0_TC2     = 0.0,
  parameter real T_REC_0_VC1     = 0.0,
  parameter real T_REC_0_VC2     = 0.0,
  parameter real T_REC_127_TC1   = 0.0,
  parameter real T_REC_127_TC2   = 0.0,
  parameter real T_REC_127_VC1   = 0.0,
  parameter real T_REC_127_VC2   = 0.0,
  parameter real G_0_TC1         = 0.0,
  parameter real G_0_TC2         = 0.0,
  parameter real G_0_VC1         = 0.0,
  parameter real G_0_VC2         = 0.0,
  parameter real G_127_TC1       = 0.0,
  parameter real G_127_TC2       = 0.0,
  parameter real G_127_VC1       = 0.0,
  parameter real G_127_VC2       = 0.0,
  parameter real DV_LOSS_0_TC1   = 0.0,
  parameter real DV_LOSS_0_TC2   = 0.0,
  parameter real DV_LOSS_0_VC1   = 0.0,
  parameter real DV_LOSS_0_VC2   = 0.0,
  parameter real DV_LOSS_127_TC1 = 0.0,
  parameter real DV_LOSS_127_TC2 = 0.0,
  parameter real DV_LOSS_127_VC1 = 0.0,
  parameter real DV_LOSS_127_VC2 = 0.0,
  parameter real TEMP            = 27.0,
  parameter real VDD             = 1.2,
  parameter int  PERIODS         = 8,
  parameter int  SEARCH          = 1,
  parameter real WINDOW_NS       = 500.0e3,   // 2000 counts at 4.00 MHz
  parameter real GAP_NS          = 20.0e3
);

  real vdd  = VDD;
  real temp = TEMP;

  // ---------------------------------------------------------------- every code
  // One model a code, each timed over PERIODS periods after its first edge
  // and then stopped.
  logic [127:0] sweep_en = '0;
  logic [127:0] sweep_clk;
  int           timed = 0;

  for (genvar code = 0; code < 128; code++) begin : sweep
    pc_model #(`MODEL_PARAMETERS
    ) model (
      .en(sweep_en[code]), .t(7'(code)), .vdd(vdd), .temp(temp), .clk(sweep_clk[code])
    );

    initial begin : time_code
      realtime first, last;
      #10 sweep_en[code] = 1'b1;
      @(posedge sweep_clk[code]);
      first = $realtime;
      if (code == 64) $display("first 64 = %.6f", (first - 10.0) * 1e-3);
      repeat (PERIODS) @(posedge sweep_clk[code]);
      last = $realtime;
      $display("f %0d = %.9f", code, PERIODS / (last - first) * 1e3);
      sweep_en[code] = 1'b0;
      timed++;
    end
  end

  // ---------------------------------------------------------------- trim search
  logic       en = 1'b0, rst_n = 1'b0, start = 1'b0, win = 1'b0;
  logic       clk, done, too_slow, too_fast;
  logic [6:0] code;
  logic [11:0] count;

  pc_model #(`MODEL_PARAMETERS
  ) macro (
    .en(en), .t(code), .vdd(vdd), .temp(temp), .clk(clk)
  );

  pc_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .win(win),
    .code(code), .count(count), .done(done), .too_slow(too_slow), .too_fast(too_fast)
  );

  // tester: reset, enable, start, then windows until done
  initial begin
    if (SEARCH) begin
      #100 en = 1'b1;
      #(T_RUN * 1e9 + 2.0e3) rst_n = 1'b1;
      #1.0e3 start = 1'b1;
      #1.0e3 start = 1'b0;
      while (!done) begin
        #(GAP_NS) win = 1'b1;
        #(WINDOW_NS) win = 1'b0;
        if ($realtime > 20 * (WINDOW_NS + GAP_NS) + T_RUN * 1e9) begin
          $display("search did not finish");
          $finish;
        end
      end
      #(GAP_NS);
      $display("search code = %0d", code);
      $display("search count = %0d", count);
      $display("search too_slow = %0d", too_slow);
      $display("search too_fast = %0d", too_fast);
    end
    wait (timed == 128);
    $display("end");
    $finish;
  end

endmodule
