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
and an SR latch reverses the currents and moves the tap at each decision. A decision passes two
inverters of the comparator at most and one gate of the latch before q or qb, and the latch
accepts a new decision only once q has stood for a few ns. Each half period is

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
starts from the middle of the step, so the first clk edge follows within a half period. When en
falls during a clk high phase, that phase ends at its own decision, so clk carries no runt pulse
then.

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
| trim code change | with en low, or while running (section 4.6). A change just after a clk rising edge can end that high phase as a runt. | | | |

The process corners are tt, slow (ss devices, -40 C, 1.08 V, high-resistance and high-capacitance
passives) and fast (ff devices, 125 C, 1.32 V, low-resistance and low-capacitance passives). The
rows of the specification that take 27 C and 1.2 V are run at the corner's process and passives.

## 4 Electrical characteristics

The runs that made the figures are listed first. A figure in the tables names its run by letter.

| run | what was run | view |
|---|---|---|
| A | CI run of `make check` (.ci/run) on a clean clone of commit bb557ad (the circuit of commits cc5a5bd and b62ffcc) | pc_ota extracted from its layout, other blocks schematics; the model |
| B | `make schematic-records` on the circuit of commit cc5a5bd (signoff sim of benches drift, bracket, supply and startup, no samples) | every block a schematic |
| C | `make drift-dies` on the circuit of commit cc5a5bd (bench drift at all nine points on 20 mismatch dies at slow and 10 at tt, seeds 1 to N) | pc_ota extracted, other blocks schematics |
| D | `make characteristics` on the circuit of commit b62ffcc (signoff sim of bench drift and of benches jitter and idle of signoff/records/characteristics.toml at tt, slow and fast, no samples; doc/records/characteristics.md) | pc_ota extracted, other blocks schematics |
| E | `make supply-steps` on the circuit of commit b62ffcc (signoff sim of bench supply_steps of signoff/records/supply_steps.toml at tt, slow and fast, no samples; doc/records/supply_steps.md) | pc_ota extracted, other blocks schematics |

The table gives each figure at the slow, tt and fast corners, as min, typ and max over them, for
each view. The model takes its parameters from block benches at the corner's process and at the
conditions in the table (at slow and fast they are taken again at 27 C and 1.2 V).

| parameter | conditions | view | min | typ | max | unit | run |
|---|---|---|---|---|---|---|---|
| frequency at the trimmed code | 27 C, 1.2 V | extracted | 3.9944 | 3.9972 | 4.0011 | MHz | A |
| | | schematic | 3.9945 | 3.9991 | 4.0076 | MHz | B |
| | | model, the search's code | 3.9964 | 3.9984 | 3.9984 | MHz | A |
| drift from the trimmed frequency | at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V | extracted | | 0.74 | 1.00 | % | A |
| | | schematic | | 0.70 | 0.98 | % | B |
| | the same, 20 dies at slow and 10 at tt | extracted | 0.73 | 0.89 | 1.32 | % | C |
| change from 1.08 to 1.32 V at 27 C (supply_shift) | trimmed code | extracted | 0.72 | 0.95 | 1.22 | % | A |
| error from 4.00 MHz after trim | at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V | extracted | | 0.71 | 1.14 | % | A |
| | | schematic | | 0.72 | 0.90 | % | B |
| frequency at code 0 | 27 C, 1.2 V | extracted | 4.381 | 5.280 | 6.476 | MHz | A |
| | | schematic | 4.395 | 5.301 | 6.509 | MHz | B |
| | | model | 4.380 | 5.281 | 6.474 | MHz | A |
| frequency at code 127 | 27 C, 1.2 V | extracted | 2.507 | 3.035 | 3.735 | MHz | A |
| | | schematic | 2.510 | 3.040 | 3.745 | MHz | B |
| | | model | 2.513 | 3.037 | 3.738 | MHz | A |
| trim step, codes 0-1 and each major carry | tt, 27 C, 1.2 V | extracted | 0.561 | | 0.698 | % | A |
| first clk edge after en rises (the first period runs long, section 6) | code 64, own corner | extracted | 3.34 | 4.02 | 4.87 | us | A |
| | | schematic | 3.34 | 4.02 | 4.87 | us | B |
| | | model | 3.37 | 4.04 | 4.94 | us | A |
| first clk edge after a 2 us supply ramp | code 64, own corner | extracted | 2.39 | 3.33 | 4.38 | us | A |
| supply current while running | code 64, own corner | extracted | | 249.7 | | uA | A |
| | | schematic | 169.4 | 250.3 | 391.4 | uA | B |
| model against transistors | codes 0, 64, 127, own corner, parameters there | model | | 0.06 | 0.20 | % | A |
| | the same, parameters from 27 C, 1.2 V and coefficients | model | | 0.06 | 0.25 | % | A |

At 1.08 V the frequency is lower between 27 and 125 C than at either end, so the worst drift at tt
and fast lies between these points and is larger than the table gives. The supply current at fast
(391 uA, schematic) is above the 300 uA that the specification sets at typical only. The stretch row
for drift, 0.75%, is missed at every corner: at slow (1.00%) and fast (0.81%) at the nine points,
and at tt, where it is met at the nine points (0.74%), between them. The other stretch row,
oscillation at 1.0 V at slow, 27 C, holds (6 cycles in 2 us, run A). In 40 mismatch samples at slow
and fast, code 0 stays above and code 127 below 4.00 MHz (least f0 4.296 MHz at slow and 6.366 MHz
at fast, most f127 2.555 and 3.803 MHz, run A). The frequency rises with supply: from 1.08 to 1.32 V
at 27 C it moves 0.95% at tt, 1.22% at slow and 0.72% at fast (run A), more than the 0.5% that the
project aims at (doc/design-notes.md, sections 18 and 19).

The plot below (run A, generated by doc/plot_drift.py) shows the trimmed frequency at each corner
over temperature and supply against the 4.00 MHz +-2% band.

![frequency over temperature and supply](drift.png)

### 4.1 Frequency against supply and temperature

After the trim at 27 C and 1.2 V the frequency rises with supply and moves little with temperature.
The slopes in the table are chords over the nine drift points of each corner, in terms of the
trimmed frequency, at its trimmed code (run D). df/dV is taken at 27 C and df/dT at 1.2 V, and the
range beside each spans the three temperatures or supplies of the nine points; the frequency
between the points is not in them (section 4).

| corner | code | df/dV at 27 C (%/V) | df/dV, -40 to 125 C (%/V) | df/dT at 1.2 V (ppm/K) | df/dT, 1.08 to 1.32 V (ppm/K) |
|---|---|---|---|---|---|
| tt | 54 | +3.95 | +3.95 to +4.80 | +2.2 | -0.6 to +7.1 |
| slow | 16 | +5.07 | +5.07 to +5.60 | +8.2 | +6.5 to +9.4 |
| fast | 107 | +2.98 | +2.98 to +4.68 | -12.1 | -23.8 to -1.7 |

The supply term dominates. Over the nine points the 0.24 V range moves the frequency by 0.7 to 1.3%,
while the 165 K range moves it by 0.2% at most at 1.2 V and 0.4% at most at 1.08 or 1.32 V. The nine
frequencies of each corner are listed in doc/records/characteristics.md.

### 4.2 Duty cycle

Both half periods of clk come from the same step and ramp, so the duty cycle stays close to 50%.
The table gives the high share of clk at vdd/2 over the last three whole periods of each drift
point's run at the trimmed code, read from the waveforms of bench drift (run D).

| corner | at 27 C, 1.2 V (%) | farthest from 50% over the nine points (%) | at |
|---|---|---|---|
| tt | 50.10 | 50.15 | -40 C, 1.08 V |
| slow | 50.14 | 50.19 | -40 C, 1.08 V |
| fast | 50.06 | 50.10 | -40 C, 1.08 V |

### 4.3 Period jitter (estimate)

The period jitter below is an estimate from .noise (bench jitter), not a measured or simulated
jitter: ngspice has no periodic noise analysis, and its devices make no noise in a transient. The
decision part is the noise of outp against vth at the comparator input, divided by the ramp slope.
The ramp part is the noise of the current that charges the integrating banks, integrated over one
period. Both come from the circuit frozen at the instant of a decision, under these assumptions:

1. The circuit is held in phase a with outp at vth. The latch outputs are driven through 1 kohm,
   and 1 MH inductors carry the reversal currents at DC between sp and sn and between outp and
   outn. A DC source in series with the output inductor sets outp - outn.
2. The decision sees the noise at the preamplifier outputs, referred to its input by the
   preamplifier's gain at 1 kHz. The band runs from the clock frequency to 1 GHz, because the CMOS
   part of the decision takes about 1 ns. The later stages are taken as noiseless. The decade
   above 1 GHz would add 12 to 23% to the noise power.
3. The share of that noise that the summing-node current puts on outp (1.5% at tt) is taken out
   of it and counted in the ramp part.
4. A decision's timing error lengthens the half periods on both sides of it, so a period from one
   clk rising edge to the next takes three decisions, weighted 1, 2 and 1 and taken as
   uncorrelated.
5. The ramp part integrates the noise of the differential current into the summing nodes over a
   whole period, from 1 kHz to 1 GHz. Bias noise common to the ramp and threshold currents, which
   cancels in dV/S, is counted in full.
6. The two parts are uncorrelated and add in power.

The table gives the estimate at each corner's own temperature and supply, at the code trimmed at
27 C and 1.2 V (run D).

| corner | comparator input noise (uV rms) | per decision (ps rms) | ramp part (ps rms) | period jitter (ps rms) | period jitter (ppm of T) |
|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 389 | 432 | 246 | 1086 | 4346 |
| slow, -40 C, 1.08 V | 415 | 461 | 299 | 1169 | 4623 |
| fast, 125 C, 1.32 V | 431 | 480 | 164 | 1188 | 4765 |

The comparator input noise sets most of the figure: about 0.4 mV rms over its band, against a
ramp of 0.9 mV/ns. The estimate errs high where the later stages filter the band; no transient
with injected noise was run to check it.

### 4.4 Supply current with en low

With en low every block is powered down, and the supply current is leakage. In each run the
oscillator starts at code 64 at 125 C and en falls at 8 us. The current is averaged from 12 to
16 us of the transient, which runs on gear integration because trapezoidal integration rings in
the supply current once the circuit is quiet (bench idle, run D).

| process | supply | current (uA) |
|---|---|---|
| tt | 1.2 V | 3.24 |
| tt | 1.32 V | 3.41 |
| ss, wcs passives | 1.08 V | 1.22 |
| ss, wcs passives | 1.32 V | 1.37 |
| ff, bcs passives | 1.32 V | 8.48 |

The current still falls slowly through the window; the means of its two halves differ by 0.7% at
most.

### 4.5 Supply-step response

A supply step while the oscillator runs causes no runt and no second decision. Each corner is
trimmed at 27 C and 1.2 V and then run at its own temperature. The supply moves between 1.08, 1.2
and 1.32 V in a linear ramp of 100 ns or 1 us, which starts in the middle of a clk high phase.
Edges are taken at half the supply. Each phase from the step on is set against the settled half
period at the lower supply: 125.6 ns at tt, 126.4 ns at slow and 126.0 to 126.2 ns at fast at
1.08 V, and 125.0, 125.5 and 125.3 to 125.4 ns at 1.2 V.

The table gives the shortest clk phase in % of that half period and the settling time of the
per-period frequency to 0.1% of its final value, counted from the start of the ramp (run E). The
shortest phase on q is within 0.06 points of that on clk.

| supply (V) | ramp | tt phase (%) | tt settling (us) | slow phase (%) | slow settling (us) | fast phase (%) | fast settling (us) |
|---|---|---|---|---|---|---|---|
| 1.2 to 1.08 | 100 ns | 98.1 | 1.45 | 98.9 | 1.21 | 98.6 | 2.22 |
| 1.2 to 1.08 | 1 us | 99.1 | 1.96 | 99.0 | 1.72 | 99.1 | 2.72 |
| 1.08 to 1.2 | 100 ns | 96.3 | 1.43 | 96.5 | 1.19 | 97.3 | 2.18 |
| 1.08 to 1.2 | 1 us | 97.4 | 1.92 | 97.4 | 1.68 | 97.5 | 2.68 |
| 1.2 to 1.32 | 100 ns | 96.5 | 1.42 | 96.9 | 1.18 | 97.5 | 1.92 |
| 1.2 to 1.32 | 1 us | 97.6 | 1.92 | 97.7 | 1.92 | 97.7 | 2.67 |
| 1.32 to 1.2 | 100 ns | 97.8 | 1.44 | 98.4 | 1.20 | 98.5 | 2.20 |
| 1.32 to 1.2 | 1 us | 99.2 | 1.95 | 99.1 | 1.70 | 99.2 | 2.71 |
| 1.08 to 1.32 | 100 ns | 93.1 | 1.42 | 94.0 | 1.42 | 94.9 | 2.41 |
| 1.08 to 1.32 | 1 us | 95.2 | 2.15 | 95.4 | 1.91 | 95.3 | 2.90 |
| 1.32 to 1.08 | 100 ns | 95.6 | 1.46 | 96.6 | 1.47 | 97.2 | 2.48 |
| 1.32 to 1.08 | 1 us | 98.4 | 2.22 | 98.3 | 1.98 | 98.3 | 2.99 |

The shortest phase is 117.0 ns (93.1%), for the step over the whole range in 100 ns at tt. No
phase on clk or q is below 40% of a half period in any of the 36 steps, and no outp period holds
more than two decisions. A rising step shortens a phase most, because the current rises before the
threshold follows. The frequency settles within 3.0 us.

### 4.6 Code changes while running

The code pins t6..t0 drive the trim switches directly, so a code change acts at once, whenever it
comes. A bank that joins holds no charge and takes its share from the summing node, and the series
switches put their gate charge on it, so the phase in progress or the next one ends early and the
frequency takes up to 2.4 us to settle within 0.1% at tt and slow, and longer than the bench's 3.4
us for the step from 0 to 127 at fast. A step in the middle of a high phase gives no runt (a phase
under 40% of a half period). A step just after a clk rising edge, as the trim search makes it,
fails: the comparator decides a second time in that high phase, so clk carries a runt and a short
period. Steps in a low phase and just before a rise were not run. Bench trim_change steps the code
in the middle of a clk high phase and times every clk and q phase from there against the half period
of the faster of the two codes (run A).

| step | tt phase | tt settled (us) | slow phase | slow settled (us) | fast phase | fast settled (us) |
|---|---|---|---|---|---|---|
| 63 to 64 | 100.3% | 1.31 | 51.5% | 2.09 | 100.5% | 2.12 |
| 0 to 127 | 53.6% | 2.28 | 53.2% | 2.38 | 53.7% | not within 3.4 |
| 127 to 0 | 84.7% | 0.88 | 65.9% | 1.08 | 83.9% | 1.33 |
| 64 to 63 | 99.7% | 1.30 | | | | |
| 64 to 96 | 53.7% | 1.61 | | | | |

The table gives the shortest phase on clk or q in % of the faster code's half period (94.71 ns at
tt, 115.36 ns at slow and 77.35 ns at fast for code 0, and the settled half period of the other
code otherwise) and the time until every later period is within 0.1% of the final frequency.

The shortest phase is below the 80% that the project aims at (rows trim_change_phase and
trim_change_settle, section 9). Logic clocked by clk must tolerate a runt after a code change, and
firmware that re-trims while running sees the same.

## 5 Trim range and step

Code 0 gives the highest frequency and code 127 the lowest. At 27 C and 1.2 V the range spans
4.38 to 2.51 MHz at slow, 5.28 to 3.03 MHz at tt and 6.48 to 3.74 MHz at fast, so 4.00 MHz lies
inside it at every corner with room for mismatch. A step of one code is 0.561 to 0.698% at the
carries (tt), so the nearest code lies within about 0.35% of 4.00 MHz. Every step lowers the
frequency.

The plot below shows frequency against code on the model at each corner's own temperature and
supply, with the transistor runs at codes 0, 64 and 127 (generated by doc/record_model.py from
`make model-records` on the circuit of commit cc5a5bd; the table is doc/records/model_f_code.md).
That record is of the model before it took the bank capacitances one by one and the threshold
loss; it was not made again, and section 8 gives the present model at codes 0, 64 and 127.

![frequency against trim code](f_code.png)

## 6 Start-up, supply current and clock load

After en rises, the first clk edge comes within the times of section 4, at most 4.87 us at slow.
Most of that is the release timer of pc_vi, which lets both common-mode loops settle from any
starting state. The frequency figures are means over settled periods. The first clk period after the
first edge runs longer, most at slow, -40 C, 1.08 V. No clk edge comes before run rises, and no clk
phase is shorter than 40% of a half period after en rises, after a supply ramp or after short en low
pulses (rows startup_early_edges and startup_runts, run A). The plot shows clk, run and outp after
en rises at code 64 (run A, generated by doc/plot_startup.py).

![start-up after en rising](startup.png)

The supply current is taken from a transient over whole periods at code 64. clk is the inverse of
the latch's q through a buffer sized for 100 fF, the load in every bench.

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

The search on the model lands on the model's nearest code at every corner (search_miss 0, run A).
The self-checking bench (tb/pc_search_tb.sv) runs 388 cases with no failure: every nearest code
from 0 to 127, the points one count either side of each midpoint, both out-of-range sides and a
search started inside a window. No output is unknown after reset. Over 1000 model dies (make
search-dies, doc/records/search_dies.md) the search ends on the nearest code, or on one within one
count of it, on 998 dies. Two dies end one code off, 1.46 counts (0.07%) beyond the nearest code's
count, because each window's count lies within one count of f*W. The worst trimmed error over the
1000 dies is 0.238%.

Through the kit's stock OpenROAD flow the search takes 939 standard cells. Routed, it has no
detailed-route violation and a worst slack of 0.499 ns at 1.08 V, 125 C and 0.176 ns at 1.32 V,
-40 C, with a 5% derate on a 75 ns clock (run A).

## 8 Model

model/pc_model.sv is the macro in real numbers, with the ports en, t[6:0], clk, and vdd and temp as
real inputs. It computes each half period as

    T/2 = dV/S + 2*t_d(S) + t_rec(k),  dV = I_thr*R_t*(1 - l(k)),  S = I/(C(k)*(1 - g(k))),

with C(k) = C0 + Cp plus the bank capacitance C_Bi of each bit i set in k. t_d is taken at the
ramp's own slope, between the slopes of codes 127 and 0. The ramp in the integrator runs 0.7 to
2.3% faster than I/C(k), which g carries, and vth is still settling when outp crosses it, so the
switched step falls short of I_thr*R_t by l, 0.27% at code 127 to 0.40% at code 0 (tt). g, l and
t_rec are measured at codes 0, 64 and 127 and taken on straight lines in k between them. The model
starts like the macro: run comes t_run after en, and the first edge after a ramp of half the step,
(dV/2)/S + t_d + t_rec, later. When en falls, a high phase ends at its own time. A code change
acts at once, as the code pins drive the trim switches directly: the rest of the half period in
progress runs at the new code's rate. The transistors add the switches' charge kick (section 4.6),
which the model leaves out.

Each term follows X = X(27 C, 1.2 V)*(1 + a1*dT + a2*dT^2 + b1*dV + b2*dV^2), where dT and dV are
taken from 27 C and 1.2 V; for g and l the polynomial is added to the share. The second-order terms
are kept because the curvature of R_t, g and t_rec in temperature moves f by 0.3 to 0.6% at 125 C.
The command bench model takes every parameter and coefficient from block benches at the corner's
process, at 27 C and 1.2 V, at -40 and 125 C (1.2 V) and at 1.08 and 1.32 V (27 C).

| parameter | block bench |
|---|---|
| I, I_thr | pc_vi into its real loads (isrc through a conducting reversal gate to vcmi, ithr into pc_thr) |
| R_t, dV | pc_thr, AC into the taps |
| C0, C_B0 to C_B6, Cp | pc_cap at codes 0, 1, 2, 4, ..., 64 and 127, bottom-to-top capacitance, each bank C(2^i) - C(0); C(127) checks their sum; C0 from its fixed capacitor alone |
| t_d at two slopes | the decision-path ramp bench (pc_thr, pc_cmp, pc_latch, pc_rev) |
| t_rec, g and l at codes 0, 64, 127 | the integrator (pc_ota with both banks, pc_sink, pc_rev, pc_thr and the comparators as load) with the latch driven from the bench |
| t_run | the transistor runs of the same bench |

The coefficients at tt (dev run of bench model on the circuit of commit b62ffcc) are:

| term | a1 (ppm/K) | a2 (ppm/K^2) | b1 (%/V) | b2 (%/V^2) |
|---|---|---|---|---|
| R_t | +40.4 | +0.480 | 0.00 | 0.0 |
| C(k) | +3.5 | 0.001 | 0.00 | 0.0 |
| I | +28.0 | -0.360 | +4.98 | -10.4 |
| I_thr | +27.7 | -0.364 | +4.98 | -10.4 |
| t_d | -676 | +1.12 | -27.7 | +3.0 |
| t_rec, code 0 / 127 | +117 / +288 | +1.11 / +0.60 | -31.9 / -26.5 | -42.5 / -79.7 |
| g, code 0 / 127 (added) | -4.8 / +32.9 | +0.240 / +0.629 | +0.43 / +0.61 | -8.1 / -4.2 |
| l, code 0 / 127 (added) | +3.6 / +4.8 | -0.011 / +0.025 | +0.09 / +0.03 | -2.0 / 0.0 |

The table gives the model against the whole oscillator on transistors at each corner's own
temperature and supply (run A): the model with its parameters taken there (row model_agree) and
the model with its parameters from 27 C and 1.2 V and the coefficients (row model_drift_agree).

| corner | code 0: transistors / model / model from 27 C, 1.2 V (MHz) | code 64 | code 127 | err_pct | drift_err_pct |
|---|---|---|---|---|---|
| slow (-40 C, 1.08 V) | 4.3336 / 4.3371 / 4.3414 | 3.1459 / 3.1450 / 3.1522 | 2.4941 / 2.4957 / 2.5002 | 0.08 | 0.25 |
| tt (27 C, 1.2 V) | 5.2776 / 5.2808 / 5.2808 | 3.8285 / 3.8268 / 3.8268 | 3.0365 / 3.0372 / 3.0372 | 0.06 | 0.06 |
| fast (125 C, 1.32 V) | 6.4607 / 6.4620 / 6.4680 | 4.7067 / 4.7043 / 4.7008 | 3.7472 / 3.7548 / 3.7493 | 0.20 | 0.12 |

At slow the drifted model is 0.25% off: t_d rises 15.3% from 27 C, 1.2 V to -40 C, 1.08 V, while
the sum of its temperature and supply terms, each taken along one axis, gives 11.6%.

## 9 Known limitations

The items below miss the project's own design targets, set by the reviews of the plan, or are parts
of the check that were not run. They are kept on the pending list (signoff/pending). None of them
is a row of the specification, and the specification's rows are met in run A. The figures are from
run A and, for switch_overdrive, ota_hot_headroom and crossing_fs_delay, from the runs named in
doc/design-notes.md, sections 12 and 13.

| item | figure | target |
|---|---|---|
| supply_shift: f change from 1.08 to 1.32 V at 27 C | 1.22% at slow (tt 0.95, fast 0.72), after three attempts | 0.5% |
| trim_change_phase: shortest phase after a code change while running | 51.5% at slow (tt 53.6%, fast 53.7%), after four attempts | 80% of the faster code's half period |
| trim_change_settle: time to settle within 0.1% after a code change | over 3.4 us at fast (tt 2.28, slow 2.38 us), after four attempts | 2 us |
| trim_change_positions: code steps just after a clk rising edge, in a low phase or just before a rise | just after a rise fails: a second decision in that high phase, a runt on clk and q; in a low phase and just before a rise not run (bench trim_change steps mid-ramp in a high phase) | a figure |
| reversal_step: outp step at a current reversal | 1.91 mV at slow (tt 0.74, fast 0.59) | 1 mV |
| decision_delay: t_d from threshold crossing to reversal | 4.59 ns at slow (tt 4.08, fast 3.93) | 2 ns |
| decision_delay_spread: t_d over -40 to 125 C | 0.83 ns at slow (tt 0.63, fast 0.59) | 0.2 ns |
| decision_delay_cmos: CMOS part of t_d | 1.45 ns at slow (tt 1.00, fast 0.78) | 0.5 ns |
| integrator_lag: t_rec at the trim point | 5.31 ns at slow (tt 4.90, fast 4.35) | 3 ns |
| integrator_lag_spread: change of t_rec over the nine points | 0.42% at slow (tt 0.40, fast 0.37) | 0.3% |
| overshoot_spread: change of t_over over the nine points | 1.31% at slow (tt 0.66, fast 0.49) | 0.3% |
| tail_sensitivity: f change with the OTA tail at 0.8 and 1.2 times | 0.94% at tt | 0.1% |
| vth_settle: vth within 1 mV after a q edge, slow, 40 samples | 11.38 to 12.79 ns | 5 ns |
| switch_overdrive: overdrive of the tap, reversal, reset and trim switches at ss, -40 C | under 150 mV on one half | 150 mV |
| ota_hot_headroom: OTA Vds - Vdsat at 125 C, 1.08 V | 36 mV (NMOS sink, ff), 16 mV (PMOS cascode, ss, wcs) | 50 mV |
| startup_ramp_1ms: first edge after a 1 ms supply ramp | not run: too long for a CI transient; the 2 us ramp is run | 10 us |
| crossing_fs_delay: decision-path bench at fs, 27 C, 1.2 V | no operating point ('timestep too small'); the oscillator runs at fs | a figure |

## 10 Layout

The drawn core, pc_ota with its CMFB, is 9767 um2 (about 181 x 54 um), with a common-centroid input
pair. It passes the kit's DRC and matches its schematic in LVS (83 devices, 12 ports).

![pc_ota layout](pc_ota_layout.png)
