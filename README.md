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
The half period is therefore T/2 = dV/S + t_over + t_rec: the string's step over the ramp slope
(R_t*C, in which the reference cancels), the decision delay seen as overshoot at both ends, and
the integrator's lag after each reversal. A 7-bit binary cap_cmim array on each side trims C.

The OTA's input pair, sinks and CMFB run on a constant-gm current (igm, from a cascoded beta
multiplier on the composite unit), so the lag C_L/gm tracks R*C and is trimmed out with it; only
its PMOS cascode bias stays on the flat current. The comparator runs on the same constant-gm cell.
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

The figures below are from the CI run of `make check` on a clean clone of commit a6be845 on
2026-12-25 (33.9 min on 8 cores; `signoff run signoff/ota.toml` SIGNOFF PASS, `signoff run
signoff/pintail.toml` with every failed row except headroom_vds on the pending list, which has
been added since; later commits change only the pending list and the documents). In every
oscillator bench pc_ota is the netlist that Magic extracted from its layout (capacitance only,
614 fF of wiring) and the other blocks are schematics with estimated wire loads; the netlist
column of signoff's values.csv still says "schematic" for these rows. The locked limits are the
specification's; rows marked "own" are the project's design targets from the reviews.

The table lists the main rows at the three corners (tt: 27 C, 1.2 V; slow: ss, -40 C, 1.08 V,
wcs passives; fast: ff, 125 C, 1.32 V, bcs passives).

| row | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|
| trim code at 27 C, 1.2 V | | 51 | 14 | 104 | extracted core | |
| trimmed frequency (MHz) | | 4.0093 | 3.9901 | 3.9959 | extracted core | |
| trimmed_tt: error at the nearest code | 0.5% | 0.23% | | | extracted core | met |
| drift over -40 to 125 C, 1.08 to 1.32 V | 1.5% | 1.07% | 1.36% | 0.82% | extracted core | met |
| accuracy: error from 4.00 MHz over the same | 2% | 0.84% | 1.60% | 0.93% | extracted core | met |
| stretch: drift | 0.75% | 1.07% | 1.36% | 0.82% | extracted core | missed (stretch) |
| f at code 0, 27 C, 1.2 V (MHz) | 4.00 or more | 5.204 | 4.319 | 6.380 | extracted core | met |
| f at code 127, 27 C, 1.2 V (MHz) | 4.00 or less | 3.010 | 2.491 | 3.703 | extracted core | met |
| f at code 0, 40 mismatch samples, least (MHz) | 4.00 or more | | 4.253 | 6.291 | extracted core | met |
| f at code 127, 40 mismatch samples, most (MHz) | 4.00 or less | | 2.519 | 3.747 | extracted core | met |
| trim steps 0-1 to 63-64 | more than 0, at most 0.8% | 0.554% to 0.689% | | | extracted core | met |
| headroom: least Vds - Vdsat, 40 samples | 50 mV | | 40.8 mV (2 samples under 50) | | extracted core | missed, pending |
| headroom: OTA DC gain, 40 samples | 50 dB | | 50.95 dB | | extracted core | met |
| headroom: cycles in 2 us, 40 samples | 4 | | 5 | | extracted core | met |
| stretch: cycles at 1.0 V, slow, 27 C | 4 | | 5 | | extracted core | met |
| integrator phase margin, codes 0 and 127 | 55 deg | 88.0 | 88.3 | 88.0 | extracted core | met |
| CMFB phase margin | 45 deg | 79.9 | 96.2 | 84.1 | extracted core | met |
| input servo phase margin | 45 deg | 94.0 | 97.6 | 91.3 | extracted core | met |
| V-to-I phase margin | 45 deg | 68.2 | 67.2 | 71.1 | extracted core | met |
| first edge after en (us) | 10 | 4.03 | 4.87 | 3.35 | extracted core | met |
| first edge after a 2 us supply ramp (us) | 10 | 3.34 | 4.39 | 2.40 | extracted core | met |
| supply current, code 64 (uA) | 300 | 206.1 | | | extracted core | met |
| own: clk edges before run, runt pulses | 0 | 0, 0 | 0, 0 | 0, 0 | extracted core | met |
| own: extra decisions, oscillator and decision path | 0 | 0, 0 | 0, 0 | 0, 0 | extracted core; schematic | met |
| own: outp step at a reversal (mV) | 1 | 0.77 | 1.90 | 0.29 | extracted core | missed, pending |
| own: decision delay t_d (ns) | 2 | 4.87 | 5.63 | 4.62 | schematic | missed, pending |
| own: t_d, analog and CMOS parts (ns) | CMOS 0.5 | 4.11, 1.23 | 4.28, 1.65 | 4.01, 0.89 | schematic | missed, pending |
| own: t_d spread over -40 to 125 C (ns) | 0.2 | 1.02 | 1.23 | 0.94 | schematic | missed, pending |
| own: integrator lag t_rec at the trim point (ns) | 3 | 5.05 | 5.58 | 4.45 | extracted core | missed, pending |
| own: change of t_rec, of t_over over the nine points | 0.3% | 0.55%, 0.83% | 0.56%, 1.43% | 0.50%, 0.59% | extracted core | missed, pending |
| own: f change with OTA tail at 0.8 and 1.2 times | 0.1% | 0.93% | | | extracted core | missed, pending |

The drawn core is signed off alone in `signoff/ota.toml` (kind analog).

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, Magic and netgen | 63 devices and 12 ports match |
| area | 9334 um2 (about 173 x 54 um) |
| own: open-loop gain, CMFB closed, extracted (row ota_gain, 45 dB) | 51.8 dB (tt), 52.6 dB (slow), 48.6 dB (fast) |
| layout/rules.py: LU.b, worst distance from a tie | 5.9 um, no violation |
| layout/rules.py: wide-metal spacing | no violation |
| planted faults | layout_missing_via fails LVS; cmfb_bypass fails pm_cmfb (-4.4 deg at fast) |

At code 46, tt, 27 C, 1.2 V the oscillator gives 4.1157 MHz with the schematic pc_ota and
4.1014 MHz with the extracted one (-0.35%, a dev run of the same deck). The half period at the
trim point splits into dV/S, t_over and t_rec as 108.86, 10.80 and 5.05 ns (tt), 107.50, 12.23
and 5.58 ns (slow), and 111.35, 9.32 and 4.45 ns (fast). The worst point of every corner is at
1.08 V; doc/design-notes.md, section 9, gives its split.

The model, the trim search, its flow and the datasheet are not built; `signoff/pending` lists
them with every unmet row.

The plot below (generated by `doc/plot_drift.py` from the same run) shows the trimmed frequency
over temperature and supply at each corner, against the 4.00 MHz +- 2% band.

![frequency over temperature and supply](doc/drift.png)

The table gives each bench's span in that run, from the times of its run folders. The benches
overlap and share the 8 cores; each whole-oscillator transient takes about 1 minute of one core.
The run took 33.9 minutes against the 30 minutes aimed at. bracket's 83 runs hold most of it, and
no bench time was cut in this release.

| bench | runs (corners and samples) | from (min) | to (min) | span (min) |
|---|---|---|---|---|
| drift | 3 (13 transients each) | 0.0 | 7.2 | 7.2 |
| bracket | 83 (2 transients each) | 0.0 | 20.1 | 20.0 |
| steps | 1 (13 transients) | 18.8 | 24.3 | 5.5 |
| headroom | 41 | 19.0 | 28.1 | 9.1 |
| stab | 3 | 26.8 | 27.9 | 1.1 |
| startup | 3 (4 transients each) | 27.2 | 32.8 | 5.7 |
| supply | 1 | 27.5 | 28.7 | 1.3 |
| delay | 3 (9 points each) | 27.6 | 31.4 | 3.9 |
| tail | 1 (3 transients) | 28.1 | 31.8 | 3.7 |
| faults (cmfb_bypass: stab at 3 corners) | 1 | 32.8 | 33.6 | 0.8 |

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

The project needs these tools, which are installed on the project's machines and not vendored:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with XSPICE, and the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models and KLayout
  PCells).
- KLayout (`klayout -zz`), and Magic and netgen, which signoff runs.
- Python 3 with pytest, NumPy and the klayout module; matplotlib for doc/plot_drift.py.

## 4 Repository

| path | contents |
|---|---|
| `ip/` | one block a file: pc_runit, pc_vi, pc_sink, pc_ota, pc_cap, pc_rev, pc_thr, pc_cmp, pc_latch, and pc_top (wiring) |
| `layout/` | `pc_ota.py`, the drawn OTA core from the kit's PCells, and `rules.py`, the project's measure of LU.b and wide-metal spacing |
| `benches/` | ngspice decks and command benches, and the measurement code (`measure.py`, `netlist.py`) |
| `design/` | sizing scripts and their generated tables: the composite resistor share, the OTA's potential distribution |
| `signoff/` | `pintail.toml`, `ota.toml`, the locked limits and corners, `pending`, and `crossings/` for `make crossings` |
| `tests/` | tests of the measurement and layout code; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review (`design_review.rst`), the drift plot and the layout picture |
