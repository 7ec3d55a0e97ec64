// ----------------------------------------------------------------------------
// pc_model.sv  real-number model of the oscillator macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pc_model #(
  // block figures at the reference point
  parameter real I_RAMP      = 5.00e-6,   // A, source copy into the summing node
  parameter real I_THR       = 5.00e-6,   // A, string copy
  parameter real R_T         = 20.0e3,    // ohm, tap_lo to tap_hi
  parameter real C0          = 4.15e-12,  // F, fixed capacitor
  parameter real CP          = 0.10e-12,  // F, switches and wiring at code 0
  parameter real C_B0        = 25.0e-15,  // F, bank of bit 0
  parameter real C_B1        = 50.0e-15,
  parameter real C_B2        = 0.10e-12,
  parameter real C_B3        = 0.20e-12,
  parameter real C_B4        = 0.40e-12,
  parameter real C_B5        = 0.80e-12,
  parameter real C_B6        = 1.60e-12,
  parameter real S_SLOW      = 0.64e6,    // V/s
  parameter real T_D_SLOW    = 4.9e-9,    // s, decision delay at S_SLOW
  parameter real S_FAST      = 1.16e6,    // V/s
  parameter real T_D_FAST    = 4.6e-9,    // s, decision delay at S_FAST
  parameter real T_REC_0     = 5.2e-9,    // s, integrator lag at code 0
  parameter real T_REC_64    = 5.2e-9,    // s, at code 64
  parameter real T_REC_127   = 5.2e-9,    // s, at code 127
  parameter real G_0         = 0.01,      // slope error of the integrator at code 0
  parameter real G_64        = 0.01,      // at code 64
  parameter real G_127       = 0.01,      // at code 127
  parameter real DV_LOSS_0   = 0.0,       // threshold step short of I_thr*R_t, code 0
  parameter real DV_LOSS_64  = 0.0,       // at code 64
  parameter real DV_LOSS_127 = 0.0,       // at code 127
  parameter real T_RUN       = 4.0e-6,    // s, en rising to run
  // drift about the reference point: per K, per K^2, per V and per V^2,
  // relative for R, C, I, t_d and t_rec, added to the shares g and l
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
  parameter real DV_LOSS_127_VC2 = 0.0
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
  real cp        = CP;
  real c_bank [7] = '{C_B0, C_B1, C_B2, C_B3, C_B4, C_B5, C_B6};
  real t_d_slow  = T_D_SLOW;
  real t_d_fast  = T_D_FAST;
  real t_rec_0   = T_REC_0;
  real t_rec_64  = T_REC_64;
  real t_rec_127 = T_REC_127;
  real g_0       = G_0;
  real g_64      = G_64;
  real g_127     = G_127;
  real t_run     = T_RUN;

  // ---------------------------------------------------------------- drift
  function automatic real drift(input real tc1, input real tc2, input real vc1, input real vc2,
                                input real kelvin, input real volts);
    real dt, dv;
    dt = kelvin - T_REF;
    dv = volts - V_REF;
    return tc1 * dt + tc2 * dt * dt + vc1 * dv + vc2 * dv * dv;
  endfunction

  // figures measured at codes 0, 64 and 127, straight lines in k between
  function automatic real by_code(input int code, input real at_0, input real at_64,
                                  input real at_127);
    if (code <= 64)
      return at_0 + code * (at_64 - at_0) / 64.0;
    return at_64 + (code - 64) * (at_127 - at_64) / 63.0;
  endfunction

  // The lag bench runs only codes 0 and 127 away from the reference, so the
  // change at code 64 is read off the line between them.
  function automatic real at_64(input real at_0, input real at_127);
    return at_0 + 64.0 * (at_127 - at_0) / 127.0;
  endfunction

  // ---------------------------------------------------------------- equations
  function automatic real capacitance(input int code, input real kelvin, input real volts);
    real sum;
    sum = c0 + cp;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (code >> bit_index & 1) sum += c_bank[bit_index];
    return sum * (1.0 + drift(C_TC1, C_TC2, C_VC1, C_VC2, kelvin, volts));
  endfunction

  // In the integrator the ramp runs about 1% faster than I/C(k); g is that
  // excess, measured at codes 0, 64 and 127.
  function automatic real slope_error(input int code, input real kelvin, input real volts);
    real low, high;
    low  = drift(G_0_TC1, G_0_TC2, G_0_VC1, G_0_VC2, kelvin, volts);
    high = drift(G_127_TC1, G_127_TC2, G_127_VC1, G_127_VC2, kelvin, volts);
    return by_code(code, g_0 + low, g_64 + at_64(low, high), g_127 + high);
  endfunction

  function automatic real slope(input int code, input real kelvin, input real volts);
    return i_ramp * (1.0 + drift(I_RAMP_TC1, I_RAMP_TC2, I_RAMP_VC1, I_RAMP_VC2, kelvin, volts))
           / (capacitance(code, kelvin, volts) * (1.0 - slope_error(code, kelvin, volts)));
  endfunction

  // vth still settles when outp crosses it, so the switched step falls short
  // of I_thr*R_t by a share l, the more the shorter the half period.
  function automatic real step(input int code, input real kelvin, input real volts);
    real low, high, loss;
    low  = drift(DV_LOSS_0_TC1, DV_LOSS_0_TC2, DV_LOSS_0_VC1, DV_LOSS_0_VC2, kelvin, volts);
    high = drift(DV_LOSS_127_TC1, DV_LOSS_127_TC2, DV_LOSS_127_VC1, DV_LOSS_127_VC2, kelvin, volts);
    loss = by_code(code, DV_LOSS_0 + low, DV_LOSS_64 + at_64(low, high), DV_LOSS_127 + high);
    return i_thr * (1.0 + drift(I_THR_TC1, I_THR_TC2, I_THR_VC1, I_THR_VC2, kelvin, volts))
           * r_t * (1.0 + drift(R_T_TC1, R_T_TC2, R_T_VC1, R_T_VC2, kelvin, volts)) * (1.0 - loss);
  endfunction

  // t_d between the two measured slopes, straight line in S; the range ends
  // run one slope, so both move by the same share
  function automatic real decision_delay(input real s, input real kelvin, input real volts);
    return (t_d_slow + (s - S_SLOW) * (t_d_fast - t_d_slow) / (S_FAST - S_SLOW))
           * (1.0 + drift(T_D_TC1, T_D_TC2, T_D_VC1, T_D_VC2, kelvin, volts));
  endfunction

  function automatic real lag(input int code, input real kelvin, input real volts);
    real low, high;
    low  = drift(T_REC_0_TC1, T_REC_0_TC2, T_REC_0_VC1, T_REC_0_VC2, kelvin, volts);
    high = drift(T_REC_127_TC1, T_REC_127_TC2, T_REC_127_VC1, T_REC_127_VC2, kelvin, volts);
    return by_code(code, t_rec_0 * (1.0 + low), t_rec_64 * (1.0 + at_64(low, high)),
                   t_rec_127 * (1.0 + high));
  endfunction

  // the three terms of a half period at one code, temperature and supply, in s
  function automatic real ramp(input int code, input real kelvin, input real volts);
    return step(code, kelvin, volts) / slope(code, kelvin, volts);
  endfunction

  function automatic real delay(input int code, input real kelvin, input real volts);
    return decision_delay(slope(code, kelvin, volts), kelvin, volts);
  endfunction

  // T/2 = dV/S + t_over + t_rec, with t_over = 2*t_d
  function automatic real half_period(input int code, input real kelvin, input real volts);
    return ramp(code, kelvin, volts) + 2.0 * delay(code, kelvin, volts) + lag(code, kelvin, volts);
  endfunction

  // the first ramp starts from outp = vcmo, half a step away
  function automatic real first_half(input int code, input real kelvin, input real volts);
    return 0.5 * ramp(code, kelvin, volts) + delay(code, kelvin, volts) + lag(code, kelvin, volts);
  endfunction

  // ---------------------------------------------------------------- trim code
  // The code pins drive the trim switches directly, so a change acts at once:
  // the rest of the half period in progress runs at the new code's rate,
  //   rest(new) = rest(old) * T/2(new) / T/2(old).
  // The transistors add the switches' charge kick to this (doc/design-notes.md,
  // section 20), which the model leaves out.
  logic [6:0] code;
  logic       running = 1'b0;

  always @(t)
    if (!running) code = t;

  // ---------------------------------------------------------------- behaviour
  // clk is qb of the latch, low while run is low. An unknown code gives an
  // unknown clk, so that a testbench sees it.
  real        half_ns, deadline, rest;

  // The steady half period is kept until the code, temp or vdd moves: the
  // search bench runs millions of half periods, and Icarus takes most of its
  // time in the equations.
  logic       steady = 1'b0;
  real        steady_temp, steady_vdd;

  initial clk = 1'b0;

  always begin : oscillate
    wait (en === 1'b1);

    // bias start and release timer
    #(t_run * 1e9);

    code = t;
    running = 1'b1;
    steady = 1'b0;
    if (!$isunknown(code)) half_ns = first_half(code, temp, vdd) * 1e9;
    forever begin
      if ($isunknown(code)) begin
        clk = 1'bx;
        wait (!$isunknown(t));
        code = t;
        clk = 1'b0;
        half_ns = half_period(code, temp, vdd) * 1e9;
      end else begin
        deadline = $realtime + half_ns;
        // a wait shorter than the 1 fs precision would not advance time
        while (deadline - $realtime > 1.0e-6) begin
          begin : ramp
            #(deadline - $realtime);
          end
          if (deadline - $realtime > 1.0e-6 && !$isunknown(t) && t != code) begin
            rest = (deadline - $realtime) / half_ns;
            code = t;
            steady = 1'b0;
            half_ns = half_period(code, temp, vdd) * 1e9;
            deadline = $realtime + rest * half_ns;
          end
        end
        clk = ~clk;
        if ($isunknown(t) || t != code) begin
          code = t;
          steady = 1'b0;
        end
        if (!$isunknown(code) && (!steady || temp != steady_temp || vdd != steady_vdd)) begin
          half_ns = half_period(code, temp, vdd) * 1e9;
          steady = 1'b1;
          steady_temp = temp;
          steady_vdd = vdd;
        end
      end
    end
  end

  // a code change cuts the wait of the half period in progress short
  always @(t)
    if (running && !$isunknown(t) && t != code) disable oscillate.ramp;

  // en low stops the oscillator at once, except that a high phase ends at its
  // own time: no runt pulse. A disabled wait is freed, where a fork would keep
  // its waiting branch until en changes.
  always @(en)
    if (en !== 1'b1) begin
      disable oscillate;
      if (clk === 1'b1)
        #(deadline - $realtime);
      clk = 1'b0;
      running = 1'b0;
      code = t;
    end

endmodule
