# pintail-clock

pintail-clock is a trimmed 4.00 MHz RC relaxation oscillator hard macro on IHP SG13G2 (sg13_lv
devices) for an automotive body-control microcontroller. After one production trim at 27 C and
1.2 V it is meant to hold 4.00 MHz within 2% from -40 to 125 C and 1.08 to 1.32 V, so that LIN can
run without a crystal. The circuit is hand-written SPICE in `ip/`, one block a file; this release is
the first cut on transistors, simulated as schematics with estimated wire loads. No block is drawn
yet.

## 1 Operation

A V-to-I converter forces the 0.30 V reference across a composite resistor (rppd and rhigh in
series, 93:7, chosen for a flat temperature coefficient) and copies the current to every block. A
fully differential folded-cascode OTA integrates a source current into one summing node and a
matched sink current out of the other, onto two cap_cmim banks. Switched copies of the same currents
feed the OTA outputs, so the OTA carries only the mismatch. One comparator watches outp against a
tap of a resistor string that carries another copy of the current; the SR latch reverses the
currents and moves the tap at each decision. The half period is therefore R_t*C plus the decision
delay, and the reference voltage cancels. A 7-bit binary cap_cmim array on each side trims C.

```
            vref                                   t6..t0
             |                                       |
        +----v----+ isrc,iasrc  +--------+   +-------v-------+
  en -->|  pc_vi  |------------>| pc_rev |-->| pc_cap A, B   |
        | V-to-I, | ithr,iota   | revers.|   | C0 + trim     |
        | run     |--+          +---^----+   +--+--------+---+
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

Every figure below is from the schematic netlists (no block is drawn yet), from the CI run of
`make check` on a clean clone on 2026-12-25 (`signoff run signoff/pintail.toml`, 31 min 16 s on
8 cores, SIGNOFF OPEN: every failed row is on the pending list). The locked limits are the specification's; rows marked "own" are the project's design
targets from the review of the plan.

The table lists the main rows at the three corners (tt: 27 C, 1.2 V; slow: ss, -40 C, 1.08 V,
wcs passives; fast: ff, 125 C, 1.32 V, bcs passives).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| trim code at 27 C, 1.2 V | | 46 | 7 | 98 | |
| trimmed frequency (MHz) | | 3.9912 | 4.0081 | 4.0044 | |
| trimmed_tt: error at the nearest code | 0.5% | 0.22% | | | met |
| drift over -40 to 125 C, 1.08 to 1.32 V | 1.5% | 1.84% | 2.39% | 1.57% | missed, pending |
| accuracy: error from 4.00 MHz over the same | 2% | 2.05% | 2.19% | 1.46% | missed, pending |
| f at code 0, 27 C, 1.2 V (MHz) | 4.00 or more | 5.056 | 4.171 | 6.239 | met |
| f at code 127, 27 C, 1.2 V (MHz) | 4.00 or less | 2.935 | 2.415 | 3.634 | met |
| f at code 0, 40 mismatch samples (MHz) | 4.00 or more | | 4.090 least | 6.129 least | met |
| f at code 127, 40 mismatch samples (MHz) | 4.00 or less | | 2.445 most | 3.682 most | met |
| trim steps 0-1 to 63-64 | more than 0, at most 0.8% | 0.548% to 0.699% | | | met |
| headroom: least Vds - Vdsat, 40 samples | 50 mV | | 32.5 mV (9 samples under 50) | | missed, pending |
| headroom: OTA DC gain, 40 samples | 50 dB | | 50.08 dB | | met |
| headroom: cycles in 2 us, 40 samples | 4 | | 5 | | met |
| integrator phase margin, codes 0 and 127 | 55 deg | 87.9 | 88.0 | 88.0 | met |
| CMFB phase margin | 45 deg | 66.7 | 68.9 | 65.6 | met |
| input servo phase margin | 45 deg | 88.0 | 80.8 | 93.4 | met |
| V-to-I phase margin | 45 deg | 68.1 | 67.1 | 71.1 | met |
| first edge after en (us) | 10 | 4.12 | 5.04 | 3.39 | met |
| first edge after a 2 us supply ramp (us) | 10 | 3.39 | 4.52 | 2.41 | met |
| supply current, code 64 (uA) | 300 | 199.2 | | | met |
| own: clk edges before run, runt pulses | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| own: outp step at a reversal (mV) | 1 | 1.86 | 3.42 | 0.99 | missed, pending |
| own: decision delay t_d (ns) | 2 | 5.24 | 6.27 | 4.94 | missed, pending |
| own: t_d spread over -40 to 125 C (ns) | 0.2 | 1.24 | 1.59 | 1.09 | missed, pending |
| own: f change with OTA tail at 0.8 and 1.2 times | 0.1% | 1.33% | | | missed, pending |

In that run 24 of about 250 transients stopped with "timestep too small" and were run again
with the other integration method, and two of those again with a 1.5 ns largest step (see
docs/design-notes.md, section 2). The model, the trim search, its flow, the drawn
OTA core and the planted faults are not built; `signoff/pending` lists them with every unmet row.

The plot below (generated by `docs/plot_drift.py` from the same run) shows the trimmed frequency
over temperature and supply at each corner, against the 4.00 MHz +- 2% band.

![frequency over temperature and supply](docs/drift.png)

The table gives each bench's span in that run, from the times of its run folders; the benches
overlap, and all share the 8 cores. Each whole-oscillator transient takes about 1 minute of one
core.

| bench | runs (corners and samples) | from (min) | to (min) | span (min) |
|---|---|---|---|---|
| drift | 3 (11 or 12 transients each) | 0.0 | 7.9 | 7.9 |
| bracket | 83 (2 transients each) | 0.0 | 21.9 | 21.9 |
| steps | 1 (13 transients) | 19.6 | 25.4 | 5.9 |
| headroom | 41 | 19.6 | 29.6 | 10.0 |
| stab | 3 | 26.8 | 27.4 | 0.6 |
| startup | 3 (4 transients each) | 27.2 | 31.2 | 4.0 |
| supply | 1 | 27.5 | 28.3 | 0.8 |
| delay | 3 | 27.6 | 29.6 | 2.0 |
| tail | 1 (3 transients) | 28.3 | 30.7 | 2.5 |

## 3 Use

Two commands set up and run everything on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | the main job: the oscillator at typical, trimmed at 27 C and 1.2 V (bench drift), printing the code, the trimmed frequency and the drift |
| `make check` | the tests: measurement unit tests, `signoff lock`, `signoff run` on each configuration in `signoff/`, and the pending list |

`.ci/run` installs what these need and calls `make check` with an empty HOME.

The project needs these tools, which are installed on the project's machines and not vendored:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, and the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models).
- Python 3 with pytest and NumPy.

## 4 Repository

| path | contents |
|---|---|
| `ip/` | one block a file: pc_runit, pc_vi, pc_sink, pc_ota, pc_cap, pc_rev, pc_thr, pc_cmp, pc_latch, and pc_top (wiring) |
| `benches/` | ngspice decks and command benches, and the measurement code (`measure.py`, `netlist.py`) |
| `design/` | sizing scripts and their generated tables: the composite resistor share, the OTA's potential distribution |
| `signoff/` | `pintail.toml`, the locked limits and corners, and `pending` |
| `tests/` | tests of the measurement code; inputs in `tests/cases/` |
| `docs/` | design notes and the review table; `doc/design_review.rst` holds the second review |
