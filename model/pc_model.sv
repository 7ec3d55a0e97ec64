// ----------------------------------------------------------------------------
// pc_model.sv  real-number model of the oscillator macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pc_model #(
  // block figures at the reference point
  parameter real I_RAMP     = 5.00e-6,   // A, source copy into the summing node
  parameter real I_THR      = 5.00e-6,   // A, string copy
  parameter real R_T        = 20.0e3,    // ohm, tap_lo to tap_hi
  parameter real C0         = 4.15e-12,  // F, fixed bank
  parameter real CU         = 25.0e-15,  // F, one trim unit
  parameter real CP         = 0.10e-12,  // F, switches and wiring at code 0
  parameter real S_SLOW     = 0.64e6,    // V/s
  parameter real T_D_SLOW   = 4.9e-9,    // s, decision delay at S_SLOW
  parameter real S_FAST     = 1.16e6,    // V/s
  parameter real T_D_FAST   = 4.6e-9,    // s, decision delay at S_FAST
  parameter real T_REC_0    = 5.2e-9,    // s, integrator lag at code 0
  parameter real T_REC_64   = 5.2e-9,    // s, at code 64
  parameter real T_REC_127  = 5.2e-9,    // s, at code 127
  parameter real G_0        = 0.01,      // slope error of the integrator at code 0
  parameter real G_64       = 0.01,      // at code 64
  parameter real G_127      = 0.01,      // at code 127
  parameter real T_RUN      = 4.0e-6,    // s, en rising to run
  // drift about the reference point, relative, per K, per K^2 and per V
  parameter real T_REF      = 27.0,
  parameter real V_REF      = 1.2,
  parameter real RATIO_TC1  = 0.0,
  parameter real RATIO_TC2  = 0.0,
  parameter real RATIO_VC   = 0.0,
  parameter real T_D_TC1    = 0.0,
  parameter real T_D_VC     = 0.0,
  parameter real T_REC_TC1  = 0.0,
  parameter real T_REC_VC   = 0.0
) (
  input  logic       en,
  input  logic [6:0] t,
  input  real        vdd,
  input  real        temp,
  output logic       clk
);

  // A testbench may set these before en rises (a die of its own).
  real i_ramp    = I_RAMP;
  real i_thr     = I_THR;
  real r_t       = R_T;
  real c0        = C0;
  real cu        = CU;
  real cp        = CP;
  real t_d_slow  = T_D_SLOW;
  real t_d_fast  = T_D_FAST;
  real t_rec_0   = T_REC_0;
  real t_rec_64  = T_REC_64;
  real t_rec_127 = T_REC_127;
  real g_0       = G_0;
  real g_64      = G_64;
  real g_127     = G_127;
  real t_run     = T_RUN;

  // ---------------------------------------------------------------- equations
  function automatic real capacitance(input int code);
    return c0 + code * cu + cp;
  endfunction

  // In the integrator the ramp runs 0.7 to 2.3% faster than I/C(k); g is that
  // excess, measured at codes 0, 64 and 127.
  function automatic real slope(input int code);
    return i_ramp / (capacitance(code) * (1.0 - by_code(code, g_0, g_64, g_127)));
  endfunction

  // t_d between the two measured slopes, straight line in S
  function automatic real decision_delay(input real s);
    return t_d_slow + (s - S_SLOW) * (t_d_fast - t_d_slow) / (S_FAST - S_SLOW);
  endfunction

  // figures measured at codes 0, 64 and 127, straight lines in k between
  function automatic real by_code(input int code, input real at_0, input real at_64,
                                  input real at_127);
    if (code <= 64)
      return at_0 + code * (at_64 - at_0) / 64.0;
    return at_64 + (code - 64) * (at_127 - at_64) / 63.0;
  endfunction

  function automatic real lag(input int code);
    return by_code(code, t_rec_0, t_rec_64, t_rec_127);
  endfunction

  function automatic real drift(input real tc1, input real tc2, input real vc,
                                input real kelvin, input real volts);
    real dt;
    dt = kelvin - T_REF;
    return 1.0 + tc1 * dt + tc2 * dt * dt + vc * (volts - V_REF);
  endfunction

  // the three terms of a half period at the present code, temperature and supply, in s
  function automatic real ramp(input int code, input real kelvin, input real volts);
    return i_thr * r_t / slope(code) * drift(RATIO_TC1, RATIO_TC2, RATIO_VC, kelvin, volts);
  endfunction

  function automatic real delay(input int code, input real kelvin, input real volts);
    return decision_delay(slope(code)) * drift(T_D_TC1, 0.0, T_D_VC, kelvin, volts);
  endfunction

  function automatic real recovery(input int code, input real kelvin, input real volts);
    return lag(code) * drift(T_REC_TC1, 0.0, T_REC_VC, kelvin, volts);
  endfunction

  // T/2 = dV/S + t_over + t_rec, with t_over = 2*t_d
  function automatic real half_period(input int code, input real kelvin, input real volts);
    return ramp(code, kelvin, volts) + 2.0 * delay(code, kelvin, volts)
           + recovery(code, kelvin, volts);
  endfunction

  // the first ramp starts from outp = vcmo, half a step away
  function automatic real first_half(input int code, input real kelvin, input real volts);
    return 0.5 * ramp(code, kelvin, volts) + delay(code, kelvin, volts)
           + recovery(code, kelvin, volts);
  endfunction

  // ---------------------------------------------------------------- behaviour
  // clk is qb of the latch, low while run is low. An unknown code gives an
  // unknown clk, so that a testbench sees it.
  real half_ns, started;

  initial clk = 1'b0;

  always begin : oscillate
    wait (en === 1'b1);

    // bias start and release timer
    #(t_run * 1e9);

    half_ns = first_half(t, temp, vdd) * 1e9;
    forever begin
      if ($isunknown(t)) begin
        clk = 1'bx;
        wait (!$isunknown(t));
        clk = 1'b0;
      end else begin
        started = $realtime;
        #(half_ns);
        clk = ~clk;
      end
      half_ns = half_period(t, temp, vdd) * 1e9;
    end
  end

  // en low stops the oscillator at once, except that a high phase ends at its
  // own time: no runt pulse. A disabled wait is freed, where a fork would keep
  // its waiting branch until en changes.
  always @(en)
    if (en !== 1'b1) begin
      disable oscillate;
      if (clk === 1'b1)
        #(half_ns - ($realtime - started));
      clk = 1'b0;
    end

endmodule
