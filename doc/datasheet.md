# pintail-clock datasheet

pintail-clock is a trimmed 4.00 MHz RC relaxation oscillator hard macro on IHP SG13G2, built from
sg13_lv devices, for an automotive body-control microcontroller without a crystal. After one
production trim at 27 C and 1.2 V it is designed to hold 4.00 MHz within 2% from -40 to 125 C and
1.08 to 1.32 V, which LIN with synchronisation needs. The integrator OTA with its CMFB is drawn and
extracted; the other blocks are hand-written SPICE with estimated wire loads. A real-number
SystemVerilog model and a synthesisable trim search come with the macro.

## 1 Function

A V-to-I converter forces the 0.30 V reference across a composite resistor (rppd and rhigh in
series) and mirrors the current I to every block. A fully differential folded-cascode integrator
takes I into one summing node and out of the other, onto two cap_cmim banks of C(k) each. A
comparator watches outp against a tap of a resistor string that carries a copy of the same current,
and an SR latch reverses the currents and moves the tap at each decision. Each half period is

    T/2 = dV/S + t_over + t_rec,   dV = I_thr*R_t,   S = I/C(k),   C(k) = C0 + k*Cu + Cp

where t_over = 2*t_d is the decision delay seen at both ends of a ramp and t_rec is the
integrator's lag after each reversal. The reference cancels in dV/S, and R_t and the V-to-I
resistor are built from one composite unit, so the frequency follows C and the resistor ratio.
The 7-bit code k adds binary-weighted units of Cu to each bank, so frequency falls as k rises.

```
            vref                                   t6..t0
             |                                       |
        +----v----+ isrc,iasrc  +--------+   +-------v-------+
  en -->|  pc_vi  |------------>| pc_rev |-->| pc_cap A, B   |
        | V-to-I, | ithr,iota,  | revers.|   | C0 + trim     |
        | run     |--+ igm      +---^----+   +--+--------+---+
        +----+----+  |              |   sp,sn   |        | outp,outn
             | isnk  |   +--------+ |  +--------v--------v--+
        +----v----+  |   | pc_thr | |  |  pc_ota + CMFB     |
        | pc_sink |  +-->| taps,  | |  +---------+----------+
        | servo   |      | vcmo,  | |            | outp
        +---------+      | vcmi   | |  +---------v--+   +----------+
                         +---+----+ |  |  pc_cmp    |-->| pc_latch |--> clk
                             | vth  |  +------------+   | q, qb    |
                             +------+------------------>+----------+
```

When en rises, the bias starts with the reversal switches in reset. The block pc_vi raises run once
the reference current has passed about 70% and a timer of about 3 us has run out. The first ramp
starts from the middle of the step, so the first clk edge follows within a half period. When en falls during a clk high phase, that phase ends at its
own decision, so clk never carries a runt pulse.

## 2 Pins

The macro has the pins below. All logic pins are at vdd levels.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | one domain, 1.08 to 1.32 V |
| en | input | high runs the oscillator, low powers every block down |
| vref | input | 0.30 V reference, gate load only |
| t6..t0 | input | trim code, higher code gives lower frequency |
| clk | output | the clock, rail to rail |

## 3 Operating conditions

The figures in section 4 hold under the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | C |
| vref | | 0.30 | | V |
| vref source impedance | | 10 | | kohm |
| clk load | | | 100 | fF |
| trim code change | between trim windows only, or with en low | | | |

The process corners are tt, slow (ss devices, -40 C, 1.08 V, high-resistance and high-capacitance
passives) and fast (ff devices, 125 C, 1.32 V, low-resistance and low-capacitance passives). The
rows of the specification that take 27 C and 1.2 V are run at the corner's process and passives.

## 4 Electrical characteristics

The runs that made the figures are listed first. A figure in the tables names its run by letter.

| run | what was run | view |
|---|---|---|
| A | {{RUN_A}} | pc_ota extracted from its layout, other blocks schematics; the model |
| B | `make schematic-records` on commit 644a2b1 (signoff sim of benches drift, bracket, supply and startup, no samples); ip/ is unchanged since | every block a schematic |
| C | CI run of commit 9743d87, the circuit of this release | pc_ota extracted |

The table gives each figure at the slow, tt and fast corners, as min, typ and max over them, for
each view. The model's figures are at 27 C and 1.2 V, from its parameters at the corner's process.

| parameter | conditions | view | min | typ | max | unit | run |
|---|---|---|---|---|---|---|---|
| frequency at the trimmed code | 27 C, 1.2 V | extracted | {{FT_X_MIN}} | {{FT_X_TT}} | {{FT_X_MAX}} | MHz | A |
| | | schematic | 4.0032 | 4.0038 | 4.0038 | MHz | B |
| | | model | {{FT_M_MIN}} | {{FT_M_TT}} | {{FT_M_MAX}} | MHz | A |
| drift from the trimmed frequency | -40 to 125 C, 1.08 to 1.32 V | extracted | | {{DRIFT_X_TT}} | {{DRIFT_X_MAX}} | % | A |
| | | schematic | | 1.02 | 1.34 | % | B |
| error from 4.00 MHz after trim | -40 to 125 C, 1.08 to 1.32 V | extracted | | {{ACC_X_TT}} | {{ACC_X_MAX}} | % | A |
| | | schematic | | 0.92 | 1.26 | % | B |
| frequency at code 0 | 27 C, 1.2 V | extracted | {{F0_X_MIN}} | {{F0_X_TT}} | {{F0_X_MAX}} | MHz | A |
| | | schematic | 4.334 | 5.225 | 6.411 | MHz | B |
| | | model | {{F0_M_MIN}} | {{F0_M_TT}} | {{F0_M_MAX}} | MHz | A |
| frequency at code 127 | 27 C, 1.2 V | extracted | {{F127_X_MIN}} | {{F127_X_TT}} | {{F127_X_MAX}} | MHz | A |
| | | schematic | 2.488 | 3.014 | 3.711 | MHz | B |
| | | model | {{F127_M_MIN}} | {{F127_M_TT}} | {{F127_M_MAX}} | MHz | A |
| trim step, codes 0-1 and each major carry | tt, 27 C, 1.2 V | extracted | {{STEP_MIN}} | | {{STEP_MAX}} | % | A |
| first clk edge after en rises | code 64, own corner | extracted | {{TF_X_MIN}} | {{TF_X_TT}} | {{TF_X_MAX}} | us | A |
| | | schematic | 3.34 | 4.02 | 4.87 | us | B |
| | | model | {{TF_M_MIN}} | {{TF_M_TT}} | {{TF_M_MAX}} | us | A |
| first clk edge after a 2 us supply ramp | code 64, own corner | extracted | {{TR_X_MIN}} | {{TR_X_TT}} | {{TR_X_MAX}} | us | A |
| supply current while running | code 64, own corner | extracted | | {{IDD_X_TT}} | | uA | A |
| | | schematic | 152.4 | 221.8 | 342.0 | uA | B |
| model against transistors | codes 0, 64, 127, own corner | model | | {{ERR_TT}} | {{ERR_MAX}} | % | A |

The supply current at fast (342 uA, schematic) is above the 300 uA that the specification sets at
typical only. In 40 mismatch samples at slow and fast, code 0 stays above and code 127 below
4.00 MHz ({{MC}}, run A).

The plot below (run C, generated by doc/plot_drift.py) shows the trimmed frequency at each corner
over temperature and supply against the 4.00 MHz +-2% band.

![frequency over temperature and supply](drift.png)

## 5 Trim range and step

Code 0 gives the highest frequency and code 127 the lowest. At 27 C and 1.2 V the range spans
{{RANGE}}, so 4.00 MHz lies inside it at every corner with room for mismatch. A step of one code is
{{STEP_MIN}} to {{STEP_MAX}}% at the carries (tt), so the nearest code lies within about 0.35% of
4.00 MHz. Every step lowers the frequency.

The plot below shows frequency against code on the model at each corner's own temperature and
supply, with the transistor runs at codes 0, 64 and 127 (generated by doc/record_model.py from run
A; the table is doc/records/model_f_code.md).

![frequency against trim code](f_code.png)

## 6 Start-up, supply current and clock load

After en rises, the first clk edge comes within the times of section 4, at most {{TF_X_MAX}} us at
slow. Most of that is the release timer of pc_vi, which lets both common-mode loops settle from any
starting state. No clk edge comes before run rises, and no clk phase is shorter than 40% of a half
period after en rises, after a supply ramp or after short en low pulses (rows
startup_early_edges and startup_runts, run A). The plot shows clk, run and outp after en rises at
code 64 (run C, generated by doc/plot_startup.py).

![start-up after en rising](startup.png)

The supply current is taken from a transient over whole periods at code 64. clk is the latch's qb
through a buffer sized for 100 fF, the load in every bench.

## 7 Production trim

The trim search (rtl/pc_search.sv) runs in logic clocked by the oscillator's own clk. It counts clk
cycles while a tester window is high, searches the code from the MSB, then keeps whichever of the
two bracketing codes counts nearer to the target. Its ports are listed below.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | the macro's clk |
| rst_n | input | 1 | asynchronous reset, active low, released in step with clk |
| start | input | 1 | a rising edge starts a search; synchronised inside |
| win | input | 1 | the tester's reference window; two-flop synchroniser inside |
| code | output | 7 | drives t6..t0 during the search and holds the result |
| count | output | 12 | the count of the kept code |
| done | output | 1 | high once the search has finished, until the next start |
| too_slow | output | 1 | code 0 still counts below the target |
| too_fast | output | 1 | code 127 still counts above the target |

The tester supplies the window and the target below.

| parameter | value |
|---|---|
| window | 500 us high, then at least 5 us low |
| count target (TARGET) | 2000 (4.00 MHz over the window) |
| counter | 12 bits, saturating at 4095 |
| resolution | one count, 0.05% |
| windows for one search | 7, and 8 when the result is code 0 |
| shortest window counted | 500 counts; a shorter pulse on win is dropped and the code waits for the next window |
| test time | 7 x (500 + 5) us = 3.54 ms, or 4.04 ms with 8 windows, after the 10 us start-up |

The procedure is as follows.

1. Hold the part at 27 C and 1.2 V, with vref at 0.30 V from the source used in the application
   (10 kohm or less, gate load only). The trim holds only the process and the resistor ratio, so the
   reference's own error stays out of the trimmed frequency.
2. Raise en and wait at least 10 us for the first clk edge. en must stay high until the search is
   done: clk stops while en is low, and a window cut short by it counts low without a flag.
3. Pulse rst_n low, wait at least 2 us, then raise start and hold it high for at least 1 us. The
   search starts on the rising edge of start as clk samples it, and a start held high through
   reset starts nothing.
4. Give windows of 500 us each, with a time base accurate to 50 ppm or better, separated by gaps of
   at least 5 us, until done rises. Each window after a code change is counted whole; a window that
   is already running when the code changes is skipped, so the oscillator settles in the gap.
5. Read code and count. too_slow means that code 0 still counts below 2000 and too_fast that code
   127 still counts above it; such a part lies outside the trim range. Reject a part that raises a
   flag, or whose count lies more than 20 counts (1%) from 2000, since its trimmed frequency is then
   off by more than the trim step explains. Otherwise (count - 2000) / 20 is the trimmed error in
   percent.
6. Store the 7-bit code in the microcontroller's non-volatile memory. The macro keeps no code of its
   own; the code is loaded into t6..t0 before en rises at every power-up.

The search on the model lands on the model's nearest code at every corner (search_miss {{MISS}},
run A). The self-checking bench (tb/pc_search_tb.sv) runs {{CASES}} cases, every nearest code from 0
to 127, the points one count either side of each midpoint and both out-of-range sides, with
{{FAILURES}} failures, and no output is unknown after reset. Over {{DIES}} model dies the search
{{DIES_RESULT}} (doc/records/search_dies.md).

Through the kit's stock OpenROAD flow the search takes {{CELLS}} cells. Routed, it has
{{ROUTE}} violations and a worst slack of {{SLACK_SLOW}} ns at 1.08 V, 125 C and {{SLACK_FAST}} ns at
1.32 V, -40 C, with a 5% derate on a 200 ns clock (run A).

## 8 Model

model/pc_model.sv is the macro in real numbers, with the ports en, t[6:0], clk, and vdd and temp as
real inputs. It computes each half period from the equation of section 1, with two additions that
the block benches show. t_d is taken at the ramp's own slope, between the two slopes of codes 127
and 0. The ramp in the integrator runs 0.7 to 2.3% faster than I/C(k), so the model takes that
slope error g from the integrator bench at codes 0, 64 and 127, S = I/(C(k)*(1 - g)). The model
starts like the macro: run comes t_run after en, and the first edge after a ramp of half the step,
(dV/2)/S + t_d + t_rec, later. When en falls, a high phase ends at its own time. Its parameters are module parameters, and a testbench may set the copies inside before en
rises.

The command bench model takes every parameter from block benches of the same run, at the corner.

| parameter | block bench |
|---|---|
| I, I_thr | pc_vi into its real loads (isrc through a conducting reversal gate to vcmi, ithr into pc_thr) |
| R_t, dV | pc_thr, AC into the taps |
| C0, Cu, Cp | pc_cap at codes 0, 1, 64 and 127, bottom-to-top capacitance; C0 from its fixed capacitor alone |
| t_d at two slopes | the decision-path ramp bench (pc_thr, pc_cmp, pc_latch, pc_rev) |
| t_rec and g at codes 0, 64, 127 | the integrator (pc_ota with both banks, pc_sink, pc_rev, pc_thr and the comparators as load) with the latch driven from the bench |
| t_run | the transistor runs of the same bench |

The table gives the model's error against the whole oscillator on transistors (run A).

| corner | f at code 0, transistors / model (MHz) | code 64 | code 127 | err_pct |
|---|---|---|---|---|
{{MODEL_ROWS}}

The temperature and supply coefficients of the model's terms default to zero. The model is
therefore right at the point where its parameters were taken, and its drift over temperature and
supply has not been characterised.

## 9 Known limitations

The figures below miss the project's own design targets (from the reviews of the plan) or a part of
the check, and are kept on the pending list (signoff/pending). None of them is a row of the
specification; the specification's rows are met in run A.

| item | figure | target |
|---|---|---|
{{LIMITS}}

## 10 Layout

The drawn core, pc_ota with its CMFB, is 9767 um2 (about 181 x 54 um), with a common-centroid input
pair. It passes the kit's DRC and matches its schematic in LVS (83 devices, 12 ports).

![pc_ota layout](pc_ota_layout.png)
