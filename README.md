# pintail-clock

pintail-clock is a trimmed 4.00 MHz RC relaxation oscillator hard macro on IHP SG13G2 (sg13_lv
devices) for an automotive body-control microcontroller. After one production trim at 27 C and
1.2 V it is meant to hold 4.00 MHz within 2% from -40 to 125 C and 1.08 to 1.32 V, so that LIN can
run without a crystal. The circuit is hand-written SPICE in `ip/`, one block a file. The integrator
OTA with its CMFB is drawn (`layout/pc_ota.py`) and every oscillator bench simulates its extracted
netlist; the other blocks are simulated as schematics with estimated wire loads.

## 1 Operation

A V-to-I converter forces the 0.30 V reference across a composite resistor (rppd and rhigh in
series, 95.5:4.5) and copies the current to every block. A fully differential folded-cascode OTA
integrates a source current into one summing node and a matched sink current out of the other,
onto two cap_cmim banks. Switched copies of the same currents feed the OTA outputs, so the OTA
carries only the mismatch. One comparator watches outp against a tap of a resistor string that
carries another copy of the current, through a replica of a conducting reversal switch so that
both copies keep one Vds. The SR latch reverses the currents and moves the tap at each decision.
A decision passes two inverters at most in pc_cmp and one gate of the latch before q or qb, so
that few gate delays, which follow the supply, enter the half period. Each latch input acts only
once q has stood for a few ns, so a kick of the tap switches that the comparator answers cannot
undo a decision. The half period is therefore T/2 = dV/S + t_over + t_rec: the string's step over
the ramp slope (R_t*C, in which the reference cancels), the decision delay seen as overshoot at
both ends, and the integrator's lag after each reversal. A 7-bit binary cap_cmim array on each
side trims C.

The OTA's input pair, sinks and CMFB run on a constant-gm current (igm, from a cascoded beta
multiplier on the composite unit), so the lag C_L/gm tracks R*C and is trimmed out with it. Its
PMOS cascode bias runs on the flat current, with a small constant-gm share that lifts the folding
node at cold, where the 1.08 V stack is shortest. The comparator runs on the same constant-gm cell.
The composite's share leaves it about +60 ppm/K, which cancels the rise of frequency with
temperature that the decision delay leaves.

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

The pins are listed in the table below.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one domain |
| en | input | high runs the oscillator; low powers every block down |
| vref | input | 0.30 V reference, from a source of about 10 kohm, gate load only |
| t6..t0 | input | trim code, static while running; higher code, lower frequency |
| clk | output | the clock, rail to rail, sized for 100 fF |

When en rises, the bias starts with the reversal held in reset. pc_vi releases `run` once the
reference current has passed about 70% and a timer of about 3 us more has run out, so both
common-mode loops have settled from any starting state. The first clk edge follows within a half
period. When en falls during a clk high phase, the high phase ends on its own decision first, so
clk has no runt pulse.

## 2 Results

The figures below are from the CI run of `make check` on a clean clone of commit bb557ad on
2026-12-26 (46.4 min on 8 cores, over the 45 minutes that bound it; `signoff run signoff/ota.toml`
SIGNOFF PASS, `signoff run signoff/pintail.toml` SIGNOFF OPEN with every failed row on the pending
list; later commits change documents, comments, the pending list's text, plots and bench code that
leaves the decks as they were). In every oscillator bench pc_ota is the netlist that Magic extracted
from its layout (capacitance only, 835 wiring capacitors, 661 fF) and the other blocks are
schematics with estimated wire loads. The netlist column of signoff's values.csv says "schematic"
for these rows; row core_extracted, which counts the wiring capacitors of the pc_ota that bench
drift simulates, stands in for it (pending item core_view). The locked limits are the
specification's; rows marked "own" are the project's design targets from the reviews.

The table lists the main rows at the three corners (tt: 27 C, 1.2 V; slow: ss, -40 C, 1.08 V,
wcs passives; fast: ff, 125 C, 1.32 V, bcs passives). The model column gives the same figure from
the real-number model with its parameters from the block benches of the same run (bench model),
as tt / slow / fast.

| row | limit | tt | slow | fast | view | model | status |
|---|---|---|---|---|---|---|---|
| trim code at 27 C, 1.2 V | | 54 | 16 | 107 | extracted core | 54 / 16 / 107 (search) | |
| trimmed frequency (MHz) | | 4.0011 | 3.9944 | 3.9972 | extracted core | | |
| trimmed_tt: error at the nearest code | 0.5% | 0.03% | | | extracted core | | met |
| drift at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V | 1.5% | 0.74% | 1.00% | 0.81% | extracted core | | met |
| accuracy: error from 4.00 MHz at the same nine points | 2% | 0.71% | 1.14% | 0.87% | extracted core | | met |
| stretch: drift | 0.75% | 0.74% | 1.00% | 0.81% | extracted core | | missed at every corner: at tt met at the nine points and missed between them; missed by 0.25% (slow) and 0.06% (fast) at the nine points |
| own: drift_dies, 4 mismatch dies at slow | 1.5% | | 0.99 to 1.25% | | extracted core | | met |
| own: supply_shift, f(1.32 V) - f(1.08 V) at 27 C | 0.5% | 0.95% | 1.22% | 0.72% | extracted core | | missed, pending |
| f at code 0, 27 C, 1.2 V (MHz) | 4.00 or more | 5.280 | 4.381 | 6.476 | extracted core | 5.281 / 4.380 / 6.474 | met |
| f at code 127, 27 C, 1.2 V (MHz) | 4.00 or less | 3.035 | 2.507 | 3.735 | extracted core | 3.037 / 2.513 / 3.738 | met |
| f at code 0, 40 mismatch samples, least (MHz) | 4.00 or more | | 4.296 | 6.366 | extracted core | | met |
| f at code 127, 40 mismatch samples, most (MHz) | 4.00 or less | | 2.555 | 3.803 | extracted core | | met |
| trim steps 0-1 to 63-64 | more than 0, at most 0.8% | 0.561% to 0.698% | | | extracted core | | met |
| headroom: least Vds - Vdsat, 40 samples | 50 mV | | 65.4 mV | | extracted core | | met |
| headroom: OTA DC gain, 40 samples | 50 dB | | 51.55 dB | | extracted core | | met |
| headroom: cycles in 2 us, 40 samples | 4 | | 5 | | extracted core | | met |
| stretch: cycles at 1.0 V, slow, 27 C | 4 | | 6 | | extracted core | | met |
| integrator phase margin, codes 0 and 127 | 55 deg | 88.1 | 88.3 | 88.0 | extracted core | | met |
| CMFB phase margin | 45 deg | 79.2 | 95.7 | 83.2 | extracted core | | met |
| input servo phase margin | 45 deg | 93.7 | 97.8 | 91.2 | extracted core | | met |
| V-to-I phase margin | 45 deg | 68.2 | 67.2 | 71.1 | extracted core | | met |
| OTA and bias devices out of saturation | 0 | 0 | 0 | 0 | extracted core | | met |
| first edge after en (us) | 10 | 4.02 | 4.87 | 3.34 | extracted core | 4.04 / 4.94 / 3.37 | met |
| first edge after a 2 us supply ramp (us) | 10 | 3.33 | 4.38 | 2.39 | extracted core | | met |
| supply current, code 64 (uA) | 300 | 249.7 | | | extracted core | | met |
| model against transistors, codes 0, 64, 127, parameters at the corner's own point | 1% | 0.06% | 0.08% | 0.20% | model, extracted core | | met |
| own: model_drift_agree, the same with parameters from 27 C, 1.2 V and their coefficients | 0.3% | 0.06% | 0.25% | 0.12% | model, extracted core | | met |
| search on the model: codes from the nearest | 0 | 0 | 0 | 0 | model | | met |
| search bench on the model: failed cases of 388 | 0 | 0 | | | model, RTL | | met |
| search reset test: unknown output bits | 0 | 0 | | | RTL | | met |
| flow: route violations | 0 | 0 | | | routed | | met |
| flow: worst slack at slow, at fast, 5% derate, 75 ns clock (ns) | 0 | 0.499, 0.176 | | | routed | | met |
| own: core_extracted, wiring capacitors in the simulated pc_ota | 1 | 835 | 835 | 835 | extracted core | | met |
| own: clk edges before run, runt pulses | 0 | 0, 0 | 0, 0 | 0, 0 | extracted core | | met |
| own: extra decisions, oscillator and decision path | 0 | 0, 0 | 0, 0 | 0, 0 | extracted core; schematic | | met |
| own: outp step at a reversal (mV) | 1 | 0.74 | 1.91 | 0.59 | extracted core | | missed, pending |
| own: decision delay t_d (ns) | 2 | 4.08 | 4.59 | 3.93 | schematic | | missed, pending |
| own: t_d, analog and CMOS parts (ns) | CMOS 0.5 | 3.46, 1.00 | 3.60, 1.45 | 3.40, 0.78 | schematic | | missed, pending |
| own: t_d spread over -40 to 125 C (ns) | 0.2 | 0.63 | 0.83 | 0.59 | schematic | | missed, pending |
| own: integrator lag t_rec at the trim point (ns) | 3 | 4.90 | 5.31 | 4.35 | extracted core | | missed, pending |
| own: change of t_rec, of t_over over the nine points | 0.3% | 0.40%, 0.66% | 0.42%, 1.31% | 0.37%, 0.49% | extracted core | | missed, pending |
| own: f change with OTA tail at 0.8 and 1.2 times | 0.1% | 0.94% | | | extracted core | | missed, pending |
| own: trim_change_phase, shortest phase after a code change while running | 80% | 53.6% | 51.5% | 53.7% | extracted core | | missed, pending |
| own: trim_change_settle, settling to 0.1% after a code change (us) | 2 | 2.28 | 2.38 | over 3.4 | extracted core | | missed, pending |
| own: trim_change_runts, q phases under 40% after a code change | 0 | 0 | 0 | 0 | extracted core | | met for steps in the middle of a high phase only; a step just after a rising edge fails |

At 1.08 V the frequency is lower between 27 and 125 C than at either end, so the worst drift at tt
and fast lies between these points and is larger than the table gives.

The drawn core is signed off alone in `signoff/ota.toml` (kind analog).

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, Magic and netgen | 83 devices and 12 ports match |
| area | 9767 um2 (about 181 x 54 um) |
| own: open-loop gain, CMFB closed, extracted (row ota_gain, 45 dB) | 51.8 dB (tt), 52.4 dB (slow), 48.7 dB (fast) |
| layout/rules.py: LU.b, worst distance from a tie | 6.4 um, no violation |
| layout/rules.py: wide-metal spacing | no violation |
| planted faults | layout_missing_via fails LVS; cmfb_bypass fails pm_cmfb (-6.2 deg at fast) |

The other two planted faults are in `signoff/pintail.toml`: ithr_mirror, six fingers on the
threshold copy of the bias mirror, which moves the model's I_thr by a fifth, fails bracket_top
(3.739 MHz at code 0, slow); search_last_code, a search that keeps its last code, fails
search_bench (127 failed cases).

The half period at the trim point splits into dV/S, t_over and t_rec as 110.48, 9.59 and 4.90 ns
(tt), 108.83, 11.03 and 5.31 ns (slow), and 112.61, 8.12 and 4.35 ns (fast). The worst of the nine
points of each corner changes f by -0.74% (tt, 125 C, 1.08 V), -1.00% (slow, -40 C, 1.08 V) and
-0.81% (fast, 125 C, 1.08 V); in % of the half period, dV/S moves +0.43, -0.12 and +0.48, t_over
-0.08, +1.31 and -0.03, and t_rec +0.40, -0.18 and +0.36 there. On mismatch dies (`make drift-dies`,
doc/records/drift_dies.md, the same circuit) 20 dies at slow drift 0.95 to 1.32% (median 1.12%) and
10 dies at tt 0.73 to 1.04% (median 0.89%). The decision path, its attempts and the supply term
block by block are in doc/design-notes.md, sections 18 and 19.

The model, the trim search and the production trim procedure are described in the datasheet,
`doc/datasheet.md`. The model takes its parameters at 27 C and 1.2 V, with temperature and supply
coefficients for every term, and is within 0.25% of the transistors at codes 0, 64 and 127 at each
corner's own temperature and supply; the trim search lands on the model's nearest code at each.
Through the stock OpenROAD flow the search takes 939 standard cells and routes with no violation.
A code change while the oscillator runs acts at once; a change just after a clk rising edge, as
the trim search makes it, gives a runt on clk (datasheet section 4.6). Four attempts at a
protection were reviewed and none was built (doc/design-notes.md, section 20).

The plot below (generated by `doc/plot_drift.py` from the same run) shows the trimmed frequency
over temperature and supply at each corner, against the 4.00 MHz +- 2% band.

![frequency over temperature and supply](doc/drift.png)

The table gives each bench's span in that run, from the times of its run folders, counted from
the start of `signoff run signoff/pintail.toml`, and the core-minutes of its ngspice runs from the
same times. The benches overlap and share the 8 cores. The run took 46.4 minutes, over the 45
minutes that bound it and the 30 minutes that CI aims at (pending item ci_time). Its ngspice runs
took 429 core-minutes against 332 in the CI run of commit cc5a5bd: bench model, which now takes
its block benches at five conditions, and bench trim_change add about 70, and the benches that
did not change ran 10 to 24% longer than there.

| bench | runs (corners and samples) | from (min) | to (min) | span (min) | core-minutes |
|---|---|---|---|---|---|
| bracket | 83 (2 transients each) | 0.0 | 16.6 | 16.6 | 100.8 |
| drift | 3 (12 transients each) | 0.0 | 9.2 | 9.2 | 46.3 |
| steps | 1 (13 transients) | 15.5 | 23.2 | 7.7 | 14.5 |
| headroom | 41 | 15.5 | 28.3 | 12.8 | 80.5 |
| stab | 3 | 26.3 | 27.5 | 1.2 | 2.2 |
| startup | 3 (4 transients each) | 26.8 | 36.5 | 9.7 | 26.8 |
| supply | 1 | 27.5 | 29.1 | 1.6 | 1.6 |
| model | 3 (3 transients and the block benches at five or six conditions) | 27.6 | 37.4 | 9.8 | 46.9 |
| search_tb | 1 (Icarus, 388 cases) | 28.3 | 30.0 | 1.7 | |
| flow | 1 (the stock flow and two timing runs) | 29.1 | 33.7 | 4.6 | |
| delay | 3 (9 points each) | 30.0 | 37.9 | 7.9 | 25.9 |
| drift_dies | 4 dies at slow (8 transients each) | 33.7 | 44.0 | 10.3 | 47.2 |
| tail | 1 (3 transients) | 36.5 | 40.8 | 4.3 | 4.3 |
| trim_change | 3 (3, 2 and 2 chains of codes) | 37.4 | 43.7 | 6.3 | 27.5 |
| faults (cmfb_bypass: stab; ithr_mirror: bracket; search_last_code: search_tb) | 3 | 44.0 | 45.8 | 1.8 | 4.4 |

## 3 Use

Two commands set up and run everything on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | the main job: the oscillator at typical, trimmed at 27 C and 1.2 V (bench drift), printing the code, the trimmed frequency, the drift and the half-period split |
| `make check` | the tests: unit tests, `signoff lock`, the layout of pc_ota, `signoff run` on each configuration in `signoff/`, layout/rules.py on the drawn core, and the pending list |

`.ci/run` installs what these need and calls `make check` with an empty HOME. Longer records are
make targets outside CI, whose results are in doc/design-notes.md:

| target | what it does |
|---|---|
| `make layout` | draws pc_ota into build/gds/pc_ota.gds (layout/pc_ota.py) |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make crossings` | each block's shortest bench at six corner crossings (signoff/crossings/) |
| `make pdm` | the OTA's potential distribution at ss, -40 C and at tt and ff, 125 C, 1.08 V |
| `make resistors` | the composite resistor's drift against its share |
| `make model-records` | bench model at the three corners: the model's frequency at all 128 codes against the transistors, into doc/records/model_f_code.md and doc/f_code.png |
| `make search-dies` | the trim search on 1000 model dies (seed 1), into doc/records/search_dies.md |
| `make schematic-records` | benches drift, bracket, supply and startup with every block a schematic, into doc/records/schematic_view.txt |
| `make drift-dies` | bench drift at all nine points on 20 mismatch dies at slow and 10 at tt (seeds 1 to N), into doc/records/drift_dies.md |
| `make supply-blocks` | each block on a supply pin of its own, moved by 0.12 V one at a time, at tt and slow, into doc/records/supply_blocks.txt |
| `make supply-steps` | supply steps between 1.08, 1.2 and 1.32 V in 100 ns and 1 us while running, at each corner's process and temperature, into doc/records/supply_steps.md |
| `make characteristics` | df/dV, df/dT and the duty cycle from bench drift, the period jitter estimate from .noise and the supply current with en low at 125 C, into doc/records/characteristics.md |
| `flow/run.sh` | the trim search through the stock OpenROAD flow into build/flow/, as bench flow runs it |

The project needs these tools, which are installed on the project's machines and not vendored:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, and the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models and KLayout
  PCells).
- KLayout (`klayout -zz`), and Magic and netgen, which signoff runs.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the model and the trim search's bench.
- Yosys with read_slang, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME` (platform
  ihp-sg13g2) for the trim search's layout and timing.
- Python 3 with pytest, NumPy and the klayout module; matplotlib for the plots in doc/.

The trim search `rtl/pc_search.sv` is taken to layout by the kit's stock OpenROAD flow on ihp-sg13g2
with the sg13g2_stdcell cells. `flow/run.sh` runs the flow's `make finish` in `build/flow/` (or a
folder given as its argument) on two cores with a fixed seed, then times the routed design once at
each corner, each loaded alone, with the flow's extracted parasitics and derates of 0.95 early and
1.05 late on cell and net delays. The clock is 75 ns. start, win and rst_n are asynchronous, so they
have no input delay, a 20 ns bound and no hold check; the outputs get 40% of the period. The flow's
own `make lvs` fails as installed and is not run. Bench flow (`benches/flow.py`) prints
route_violations, slack_slow_ns and slack_fast_ns, the smaller of the worst setup and hold slack at
1.08 V, 125 C and at 1.32 V, -40 C.

## 4 Repository

| path | contents |
|---|---|
| `ip/` | one block a file: pc_runit, pc_vi, pc_sink, pc_ota, pc_cap, pc_rev, pc_thr, pc_cmp, pc_latch, and pc_top (wiring) |
| `layout/` | `pc_ota.py`, the drawn OTA core from the kit's PCells, and `rules.py`, the project's measure of LU.b and wide-metal spacing |
| `model/` | `pc_model.sv`, the real-number SystemVerilog model of the macro |
| `rtl/` | `pc_search.sv`, the synthesisable trim search |
| `tb/` | the trim search's self-checking bench on the model, with its reset test, and the many-dies record |
| `flow/` | the stock OpenROAD flow's settings, constraints and timing script for the trim search |
| `benches/` | ngspice decks and command benches, and the measurement code (`measure.py`, `netlist.py`) |
| `design/` | sizing scripts and their generated tables: the composite resistor share, the OTA's potential distribution |
| `signoff/` | `pintail.toml`, `ota.toml`, the locked limits and corners, `pending`, `crossings/` for `make crossings`, and `records/` for the record targets |
| `tests/` | tests of the measurement and layout code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.md`), design notes, the design review (`design_review.rst`), long records (`records/`), plots and their scripts |
