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

RESULTS_TABLE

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
