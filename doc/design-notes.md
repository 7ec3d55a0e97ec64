# pintail-clock design notes

Each entry is a design or bench failure met while building the macro, with its cause and the fix.
Figures name the run that made them; all are from the schematic netlists unless marked.

## 1 Composite resistor share

The resistor-only deck (`make resistors`, design/resistor_share.py, generated table
design/resistor_share.txt) sweeps the rppd share of the 20 kohm pc_runit unit and prints the drift
of the unit over -40, 27 and 125 C at res typ, wcs and bcs. The share of 0.93 gives the smallest
worst case, 0.552% (typ 0.419%, wcs 0.552%, bcs 0.452%); 0.935 gives 0.558%.

- Failure: the first version set the temperature with `set temp` in the control block, which
  ngspice ignores for devices already set up, so every temperature printed the same value.
  Fix: `option temp=` before each operating point, then the table above.

## 2 Operating point and run length

- Failure: the frequency benches were first started from the biased, reset operating point, with the
  release timer node of pc_vi held by `.ic` and en high. At tt the transient operating point
  converged; at ss, -40 C, 1.08 V every node came out nan. With the timer held by a real source in a
  copy of pc_vi the DC point converges at every corner, so the `.ic` hold is lost once ngspice falls
  back to gmin and source stepping; with the timer free, run is high in DC and the released
  oscillator has no DC solution. Fix: no operating point at all. Every run starts from 0 V on every
  node (`uic`), the supply ramps up in 100 ns with en low, and en rises at 200 ns, so each run
  includes the real power-up and start-up.
- Failure: with en low, the operating point at ss, -40 C, code 7 still failed, since the summing
  nodes and outputs were held by nothing but leakage. Fix: pc_ota now pulls its inputs and outputs
  to vss while en is low (also the second review's case 1), and the runs start from 0 V as above.
- Failure: a fixed stop time wasted most of each run, since release comes between 3.2 us (fast) and
  5.5 us (slow). The first fix counted clk edges with ngspice `stop when` and `resume`; a resume right
  after a stop on a fast edge failed with "timestep too small" (tt, code 45, at release). Fix: an
  XSPICE ripple counter on clk, reset while en is low, ends the run with one stop at the eighth
  rising edge. Its first version had one stage too few and stopped at the fourth edge, before the
  periods had settled; tests/test_counter.py now holds it to the eighth edge of a known clock.
- Failure: some runs stopped with "timestep too small" (tt code 0 at release with gear, tt code 127
  at 5.87 us with gear, slow code 0 at 6.60 us with trapezoidal integration, the node named being en
  or vref). Each passed with the other method. Fix: trapezoidal integration by default, a 1 pF
  filter capacitor on vref and 50 fF on en in the benches (a filtered bandgap tap and a routed
  enable), and for a run that still fails that way, a second run with gear. In the first CI run
  25 of about 250 transients needed the second run and 2 failed both (steps at tt, code 31;
  headroom at slow, sample 40). Fix: two more tries with a 1.5 ns largest step, one with each
  method. Each try prints a note in the bench's log.

## 3 Time step and period accuracy

At tt, code 64, the period from a 0.1 ns maximum step was 276.70 ns. A 2 ns maximum step alone
gave 276.44 ns (-0.1%, too much against a 1.5% drift budget), no limit with the default trtol gave
276.67 ns, and a 2 ns limit with trtol=1 gave 276.67 to 276.68 ns in half the points. The project
runs with `reltol=1e-4 trtol=1` and a 2 ns maximum step (gear at first, trapezoidal since
section 2's failures).

## 4 Settling after release

At tt, code 64 (run build/dev, schematic), successive periods after release were 271.51, 271.02,
270.95, 270.88, 270.82, 270.77, 270.72 ns and then steady within 0.02 ns. The first periods carry the
slow settling of the output and summing-node common modes. The frequency is taken over periods five
to seven after release, which leaves about 0.03% of settling in each figure.

## 5 Trim range at the slow corner

- Failure: with C0 = 4.30 pF, code 0 at ss, wcs, 27 C, 1.2 V gave 4.006 MHz, too close to the
  4.00 MHz floor for 40 mismatch samples. Fix: C0 = 4.15 pF (cap_cmim 52.6 um square). Bench
  bracket then gave f0 = 4.186 MHz at slow and f127 = 3.636 MHz at fast (schematic).

## 6 Command-bench netlist

- Failure: a command bench with `cell = "pc_ota"` gets only that cell (and its children) in
  $SIGNOFF_NETLIST, so the oscillator decks found no pc_vi. Fix: the command benches list every
  leaf cell, so that the netlist holds the whole macro and pc_ota comes extracted once it is drawn.

## 7 Drift over temperature and supply

The drift row (at most 1.5% from the trimmed frequency over -40 to 125 C and 1.08 to 1.32 V) is
missed at every corner but fast. Three attempts are recorded; the row stays pending with its best
figure.

The table gives the drift (and accuracy) of bench drift at each corner, schematic netlists.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | first cut | 1.89% (1.94%) | 2.54% (2.68%) | 1.18% (1.28%) |
| 2 | 1 pF on the taps, vcmo and vcmi; cascode gain boost; power-down pull-downs | 1.84% (2.06%) | 2.38% (2.19%) | 1.57% (1.46%) |
| 3 | comparator: both tails doubled, preamplifier load halved, output mirror 1:1 (tt only) | rejected | | |

- Attempt 1: at tt the supply moved f by -1.04% at 1.08 V and +0.70% at 1.32 V, and temperature by
  +0.30% at -40 C and -0.87% at 125 C. The outp step at each reversal was 9.5 to 15.5 mV, which was
  traced to vth's charge kicking the tap string, and through vcmi and vcmo the servo and CMFB.
- Attempt 2: the step fell to about 1.5 mV at tt, but the supply term stayed. With the comparator,
  latch and pc_rev on a separate 1.2 V supply, the supply term at tt fell from 1.74% to 0.73% peak
  to peak; with pc_rev alone there, to 1.35%. Reversal switches four times wider (-1.17%, +0.89%)
  or half as wide (-1.26%, +0.78%) made it worse, and halving the CMFB bypass capacitors moved f by
  +1.5% with no better supply term. The OTA tail at 0.8 and 1.2 times still moves f by 1.33%
  (bench tail), so the OTA carries part of the output current at each reversal.
- Attempt 3: t_d fell from 4.2 to 2.8 ns, but the supply term at 1.08 V was unchanged (-1.08%), and
  at 1.32 V and at 125 C the comparator answered the tap kick with a second decision (f near
  8 MHz). The comparator was left as it was.

What is left is a comparator and reversal-drive redesign (a decision path whose delay and charge
do not move with supply), and more OTA transconductance or a smaller output load so that the
OTA's share of the reversal stays small. Both change the architecture and need the review that
such a change gets.

## 8 Potentials and switches at the binding corner

`make pdm` (design/pdm.py) re-reads the plan's potentials table at ss, -40 C, 1.08 V from the
kit's sweeps and writes design/pdm/potentials.txt (generated). Where it differs from the plan:
the folding node sits at 0.86 V, not 0.91 V, so that the PMOS folding source keeps 0.22 V; the
input pair's Vgs is 0.39 V, not 0.50 V (L = 0.5 um near weak inversion), which lifts the tail
node from 0.20 to 0.31 V. In the whole oscillator at slow the outputs sit at 0.575 to 0.708 V
and vcmo at 0.649 V, since vcmo follows the replica diode; this is what leaves the PMOS cascode
short of 50 mV in 9 of 40 mismatch samples (row headroom_vds, pending). Since then the replica
diode moved vcmo about 25 mV lower (section 10).

- Failure: the rule of one switch half with 150 mV of overdrive, body effect included, is not
  met by the tap selector (both taps), the output-side reversal switches, the output reset short
  and the trim shorts at the output levels: every switch uses L = 0.5 um, where the threshold is
  still high. The trim bits' R_on*C stays within 0.2 ns and the oscillator runs at every corner,
  but vth settles in 11 to 12 ns, not 5 ns. Not fixed yet: the switches move to longer L, where
  the reverse short-channel effect lowers the threshold (signoff/pending: switch_overdrive).

## 9 Drift, second round: the half-period split

Bench drift now splits every point into T/2 = dV/S + t_over + t_rec (measure.half_period_split):
dV is vth just before each decision, S the slope fitted on the straight part of each ramp, t_over
the overshoot past the threshold at both ends over S, and t_rec what is left, the integrator's lag
after each reversal. Note that outp's extreme includes the reversal switches' kick, a spike about
0.3 ns wide, so t_over carries that too. The attempts below continue the numbering of section 7.
Each was run as bench drift (benches/drift.py) on a scratch copy of ip/ with signoff's corner
header, schematic netlists, before it went into ip/.

The table gives the drift (and accuracy) at each corner.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 4 | pair, sinks and CMFB tail on the constant-gm current (igm); cascode branch on the flat iota; CMFB bypass 0.3 pF to 60 fF | 2.02% (1.83%) | 2.59% (2.37%) | 1.30% (1.20%) |
| 5 | 4, and cascodes in the constant-gm cell; a reversal-switch replica in the ithr path; replica diode 0.30 to 0.36 um; composite share 0.93 to 0.955 | 1.15% (1.14%) | 1.58% (1.69%) | 0.77% (0.93%) |
| 6 | 5, and the comparator's output stage at the full diode current; decision-path gates of pc_cmp, pc_latch and pc_rev twice the minimum | 1.02% (0.98%) | 1.34% (1.31%) | 0.78% (0.91%) |

The next table gives the split at the worst point of each corner: the change of each term from
the trim point in % of the half period (+ is slower), beside the change of f.

| attempt | corner, point | df | dV/S | t_over | t_rec |
|---|---|---|---|---|---|
| 4 | tt, -40 C, 1.08 V | -2.02 | +0.52 | +1.06 | +0.49 |
| 4 | slow, -40 C, 1.08 V | -2.59 | +0.55 | +1.91 | +0.20 |
| 4 | fast, -40 C, 1.08 V | -1.30 | +0.30 | +0.64 | +0.38 |
| 5 | tt, -40 C, 1.08 V | -1.15 | -0.19 | +0.94 | +0.41 |
| 5 | slow, -40 C, 1.08 V | -1.58 | -0.16 | +1.69 | +0.08 |
| 5 | fast, 125 C, 1.08 V | -0.77 | +0.52 | -0.15 | +0.41 |
| 6 | tt, -40 C, 1.08 V | -1.02 | -0.19 | +0.84 | +0.38 |
| 6 | slow, -40 C, 1.08 V | -1.34 | -0.18 | +1.44 | +0.10 |
| 6 | fast, 125 C, 1.08 V | -0.78 | +0.52 | -0.12 | +0.38 |

- Attempt 4 (t_rec): the lag became flat with temperature, but the supply term grew. The review of
  the change (doc/design_review.rst, R17) traced it to the constant-gm cell itself: xnc2's drain
  sat at vdd - Vsg, and the cell current moved 10% over 1.08 to 1.32 V (ngspice op of pc_vi, every
  corner), so the OTA's gm moved with supply. Slow got worse (2.39% to 2.59%).
- Attempt 5: cascodes on the NMOS side of the cell cut the supply term of its current to 2%
  (the rest is the output mirrors' own Vds). The first cascode left xnc2 in its linear region at
  125 C (3.7 uA instead of 5.1 uA at tt); xncc1, the weaker cascode, and a ratio of 5 instead of 4
  restored 4.9 uA. With every term flatter, the rise of f with temperature, 0.7 to 1.6% from -40
  to 125 C at all corners, stood out: the share 0.955 tilts the composite to about +60 ppm/K at
  res typ (design/resistor_share.py geometry) and cancels most of it.
- Attempt 6 (t_over): the decision path, read node by node at slow, -40 C (xcmp.x to the switch
  gates in pc_rev), took 2.1 ns at 1.08 V and 1.2 ns at 1.32 V; the quarter-current output stage
  slewed x slowly into the first inverter, 0.63 ns of it. With the output stage at full current
  and the path's gates doubled, drift is met at all three corners on the schematic.

In the CI run of the README (section 2), with pc_ota extracted from its layout, the drift is
1.07% (tt), 1.36% (slow) and 0.82% (fast), and the accuracy 0.84%, 1.60% and 0.93%.

What is left is t_over at slow and cold: +1.44% of the half period at -40 C, 1.08 V, from the
CMOS part of the decision path (t_d_cmos of bench delay). The revision's own targets for the
split (t_rec 3 ns, the spreads of t_over and t_rec within 0.3%) are not met and stay pending with
their figures; the drift and accuracy rows are met without them.

## 10 Review of the second round

The change of section 9 was reviewed before it went into ip/ (doc/design_review.rst, R16 to
R19). What that changed in the design:

- Failure (R16, found by reading): longer reversal switches, the first plan for the current
  ratio, would have added about 0.4 pF to each output, more than the smaller CMFB bypass saves,
  and t_rec would have grown. Fix: the switches keep L = 0.5 um; the replica in the ithr path
  alone carries the ratio (attempt 5).
- Failure (R17): the constant-gm cell's current moved 10% with supply. Fix: the cascodes of
  attempt 5.
- Failure (R19): widening the string's replica diode for a 50 mV lower vcmo would have starved the
  NMOS cascode at ff, 125 C. Fix: 0.36 um, about 25 mV lower. Bench headroom at slow, two
  mismatch samples (signoff sim, schematic): 70.7 and 76.1 mV against 32.5 mV least before.
  In the CI run's 40 samples, with the core extracted, the least is 40.8 mV (samples 6 and 35
  under 50 mV, both xm_pcas_p at outp's high extreme). In sample 6 outp's swing sits about 30 mV
  above the output common mode, and in sample 19 the NMOS cascode at the other extreme keeps only
  55 mV, so moving vcmo does not clear both. Not fixed: headroom_vds stays pending.
- The PDM check at 125 C, 1.08 V (`make pdm`, tables in design/pdm/tt_125C_1.08V and
  ff_125C_1.08V, generated) leaves the folding source 21 mV (tt) and 9 mV (ff) and the NMOS sink
  9 mV (ff) above Vdsat, against 50 mV. The igm currents rise 40 to 57% at 125 C while the
  cascode bias and the boost amplifiers stay on the flat current. Not fixed: listed as
  ota_hot_headroom in signoff/pending. The oscillator meets its rows at fast, whose points include
  125 C, 1.08 V, and at the ff_hot_low crossing. Bench headroom at ff_hot_low with two mismatch
  samples (signoff sim on signoff/crossings/crossings.toml, core extracted) gives a least margin of
  20.9 to 22.2 mV, at the new diode xm_fbias, and a gain of 47.1 dB; the headroom rows are set at
  slow only. A diode is saturated whatever that figure says (the bench counts diodes, and PSP's
  Vdsat of a weakly inverted diode can pass its Vgs), so the figure that matters there is the
  PDM check above.

## 11 'Timestep too small' at sf and fs

In the first cut (commit 4e3627c), code 0 and code 64 at sf and at fs, 27 C, 1.2 V stopped with
'timestep too small' under trapezoidal integration and passed with gear (four runs each, dev
runs on a scratch copy of that ip/). ngspice gave no node ('cause unrecorded'). The sf run at code
64 failed at 4.42094 us, just after release. A rerun of the same deck to 4.4209 us, saving every
node, showed the fastest nodes at its last steps to be the comparator's output-mirror node x
(85 V/us), its diode node y (67 V/us) and the hysteretic pair's a and b (30 and 13 V/us): the
first regeneration of pc_cmp after release, on the quarter-current node x. The output stage now
runs at the full diode current (section 9, attempt 6). In `make crossings` the supply bench at sf
and fs ran with trapezoidal integration alone, but the startup bench's 2 us supply-ramp run at sf
still needed the second try with gear; the node of that failure was not traced.

## 12 Corner crossings

`make crossings` runs the shortest bench of each block (stab for pc_vi, pc_sink and pc_ota's
loops, delay for pc_thr, pc_cmp, pc_latch and pc_rev, supply for one whole-oscillator transient,
and startup) at six crossings of signoff/crossings/crossings.toml: ss, -40 C, 1.08 V on typical
passives (ss_cold); ff, 125 C, 1.08 V, bcs (ff_hot_low); ss, -40 C, 1.08 V, bcs (ss_bcs); ff,
125 C, 1.32 V, wcs (ff_wcs); sf and fs at 27 C, 1.2 V. It ran once, on the circuit of commit
a6be845, pc_ota extracted from its layout, with no mismatch (so the headroom bench ran only its
1.0 V stretch point). The table gives the figures.

| crossing | pm int / cmfb / servo / vi (deg) | first edge (us) | idd (uA) | t_d, analog + CMOS (ns) |
|---|---|---|---|---|
| ss_cold | 88.4 / 99.0 / 100.5 / 67.3 | 4.04 | 157.1 | 5.37, 4.04 + 1.65 |
| ff_hot_low | 88.6 / 85.8 / 91.7 / 72.5 | 2.85 | 304.4 | 4.59, 4.01 + 0.89 |
| ss_bcs | 88.5 / 81.3 / 96.9 / 67.4 | 3.28 | 177.3 | 5.10, 3.78 + 1.65 |
| ff_wcs | 87.7 / 79.6 / 91.8 / 70.3 | 5.01 | 255.9 | 5.07, 4.45 + 0.89 |
| sf | 88.0 / 79.7 / 93.9 / 68.1 | 3.99 | 204.9 | 4.98, 4.06 + 1.21 |
| fs | 88.1 / 80.0 / 94.2 / 68.4 | 4.02 | 206.6 | no figure |

Every loop, start-up and the oscillator itself work at every crossing; no block stopped working.
The largest of t_d's analog and CMOS parts are each taken over the points, so they do not add up
to t_d. Rows that miss there are the decision-delay rows already pending at the three corners.
The supply current of 304 uA at ff_hot_low is over 300 uA, but the limit holds at typical only.

- Failure: at fs the decision-path bench found no operating point for its ac step ('timestep too
  small', node en). Not fixed: listed as crossing_fs_delay in signoff/pending. The oscillator runs
  at fs (bench supply, bench startup).

## 13 Integrator headroom at the slow corner

In the CI run of commit c1b5256 (pc_ota extracted) the least Vds - Vdsat at slow in 40 samples
was 40.8 mV, at the PMOS cascode xm_pcas_p at outp's high extreme, with the NMOS cascode xm_ncas_n
at outn's low extreme close behind. Dev runs on the schematic (open-loop DC decks of pc_ota biased by
pc_vi and pc_thr, nominal) found two causes. outp's window is held by the comparator's taps around
vcmo, and outn is the mirror of outp about the output common mode, so the PMOS cascode's margin at
the high extreme depends on the folding node against vcmo, and the NMOS cascode's on the common mode.

- Failure: with a flat string current the folding node sat so low at cold that at the high extreme
  the PMOS cascode kept about 78 mV and the folding source 120 mV, while at 125 C, 1.08 V the folding
  source binds (57 to 64 mV). Fix: the cascode string got its own diode and carries one flat finger
  plus one constant-gm finger through its top third of a unit, and the flat finger alone through
  the other 1.5 units; the boost loads keep a diode of their own on a flat finger, at 7.5 um
  because xm_pbias_ref runs at a higher Vds than the old string sink did. The folding node rose
  25 mV at ss, -40 C and 16 mV at tt, and stayed within 5 mV at 125 C.
- Failure: the output common mode sat 15.5 mV under vcmo at ss, -40 C (10 mV at tt, 2 mV at ff,
  125 C). The CMFB tail runs at 0.26 V against its diode's 0.35 V, and the folding sources at 0.22 V
  against their diode loads' 0.49 V, so both give less than their ratio and the CMFB pair unbalances
  to make it up. Fix: CMFB tail fingers 5.6 um in place of 5.4 um. The common mode now sits 10.3 mV
  under vcmo at ss, -40 C, 4.3 mV under at tt, and 1.6 to 5.7 mV over at 125 C, where both
  shortfalls are smaller.
- Failure (tried and dropped): PMOS cascodes on the CMFB loads, at the folding node's level, brought
  the error to 7.5 mV at slow, but a cascoded diode needs Vsg of the load above the sum of two Vdsat.
  At 125 C that is 0.33 to 0.39 V against 0.36 V, and the cascodes left saturation at ff (review
  finding T2, bench stab at fast: 2 devices out of saturation).
- Failure (tried and dropped): the constant-gm share first came from five 5.4u/1u fingers in
  series. The lower fingers of a stack run in triode, and bench headroom counts every conducting
  OTA device: -92 mV (T1). A single finger at W/5 or at L = 5 um did not hold its ratio
  (narrow-width and reverse short-channel effects), hence the tap at a third of a unit. A first
  version of that tap fed the boost loads from the same diode and moved 25 mV of margin from the
  NMOS cascode to the sink at 125 C.
- Failure (bench): with the new bias two of 40 extracted samples had an OTA input offset beyond
  10 mV, the edge of the open-loop sweep, and bench headroom found no point at the swing extreme.
  The OTA offset reaches 9 mV in the earlier runs too (integrator offset is removed by the reversal).
  Fix: the sweep spans +-30 mV.
- Not fixed: a higher vcmo (replica diode 0.33 um) would balance the two cascodes at slow but takes
  the PMOS cascode at ss, 125 C, 1.08 V, wcs from 25 to 5 mV; a replica at 0.30/0.5 um raised vcmo at
  cold and lowered it at 125 C, but took the NMOS cascode at ff, 125 C, 1.32 V to 24 mV.

Bench headroom at slow, 40 samples: 44.4 mV least with the string change alone and 55.8 mV with
both changes on the schematic (dev runs), 64.7 mV with both and the core extracted (a dev run and the
CI run of commit 9743d87; the mismatch draws differ between the two netlists). The row is met. In the
same CI run drift is 1.05% (tt), 1.35% (slow) and 0.81% (fast), and the saturation row holds at
every corner.

The table gives the least margin of each pair of devices over both swing extremes, nominal, from
open-loop DC decks with outp at vcmo +- 60 mV and outn its mirror about the common mode (dev runs,
schematic), for the OTA of commit c1b5256 and this one.

| corner | common mode - vcmo (mV) | folding source | PMOS cascode | NMOS cascode | sink |
|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, wcs (slow) | -14.2 / -10.3 | 120 / 95 | 71 / 95 | 75 / 80 | 262 / 265 |
| tt, 27 C, 1.2 V | -9.3 / -4.3 | 122 / 106 | 186 / 202 | 54 / 61 | 169 / 171 |
| ff, 125 C, 1.32 V, bcs (fast) | -2.1 / +5.7 | 95 / 99 | 293 / 277 | 38 / 42 | 42 / 43 |
| tt, 125 C, 1.08 V | -6.3 / +1.6 | 57 / 61 | 54 / 47 | 60 / 70 | 66 / 69 |
| ff, 125 C, 1.08 V, bcs | -3.5 / +4.4 | 63 / 68 | 86 / 72 | 44 / 49 | 34 / 36 |
| ss, 125 C, 1.08 V, wcs | -9.1 / -1.3 | 50 / 53 | 19 / 16 | 77 / 90 | 102 / 105 |

The hot corners are not judged by a row. At 125 C the stack is short at each process corner in a
different device (the PMOS cascode at ss, the sink and NMOS cascode at ff), so no single bias level
serves them all; they stand in signoff/pending as ota_hot_headroom.

- Failure (of the PDM check): section 10's figures at 125 C (folding source 21 and 9 mV, sink
  9 mV) came from a check that ran the cascode string at exactly 5 uA and put the folding node 40
  to 56 mV above where an operating point of the built circuit has it. design/pdm.py now solves
  each bias finger at its own drain, reads the string from the netlist and measures the unit
  resistance at the corner; its nodes land within 5 mV of a full operating point at tt and ff,
  125 C. `make pdm` on this circuit: at tt, 125 C, 1.08 V every role keeps 57 mV or more; at ff,
  125 C, 1.08 V the NMOS sink keeps 36 mV, the other roles 58 mV or more (diodes aside).
- Correction to section 10: in the CI run of c1b5256 the NMOS cascode of sample 19 bound at the same
  (high) extreme as the PMOS cascode of sample 6, outn's low end against outp's high end.

## 14 Bench time

A whole-oscillator transient spends about half its steps before release, where nothing moves and
the 2 ns largest step sets the pace. On one bracket run (slow, sample 3, code 127, the CI deck of
commit c1b5256, core extracted) the run took 46.6 s to the eighth edge at 2 ns, 42.2 s at 4 ns,
31.5 s to the fourth edge and 26.1 s for both, and gave 2.48416, 2.48411, 2.48077 and 2.48077 MHz.
The periods after the first are within 0.05% of the settled ones in that run and in two others
(fast sample 7, tt, codes 0 and 127), and three periods from the first edge read within 0.15%.
Against the tight setting on three points of the slow corner (code 14; 27 C 1.2 V, -40 C
1.08 V, 125 C 1.32 V; dev runs on the schematic) the 4 ns step moved f by -0.0017%, +0.0013% and
-0.0022% and t_rec by 0.01 ns. The bracket rows hold codes 0 and 127 about 7% clear of
4.00 MHz, so bench bracket now stops at the fourth edge with a 4 ns step. Every other bench keeps
8 edges and 2 ns: drift's rows sit within 0.14% of their limit, and the reversal step and the
headroom swing read short spikes.

## 15 The model against the transistors

Bench model builds the model's parameters from block benches at the corner and compares the model
with the whole oscillator at codes 0, 64 and 127 at the corner's own temperature and supply. Five
failures came up on the way, each in a dev run of the bench at one corner (pc_ota extracted).

| failure | cause | fix |
|---|---|---|
| the model ran 1.5 to 1.9% long at tt | outp was read at the q crossing, where the reversal switches have already kicked it by 0.3 and 1.6 mV, so the kick was counted in the ramp and again in t_rec | outp at a reversal is read on the line of the arriving ramp |
| the slopes in the lag bench drifted 2.5% and t_rec moved 0.2 ns over 1 us | the start held sp and sn at vcmi, 17 mV off the servo's own level | the lag bench starts from its own reset operating point |
| the model ran about 1% slow at tt and up to 2.3% at fast with S = I/C(k) | the ramp in the integrator runs 0.7 to 2.3% faster than I/C(k); finite OTA gain alone would make it slower, so the cause is not settled | S = I/(C(k)*(1 - g)), with the slope error g taken from the lag bench's slope at codes 0, 64 and 127 |
| t_d was extrapolated 33% beyond the ramp bench's fast slope at fast, code 0 | the ramp bench's fixed slopes, 0.64 and 1.16 mV/ns, miss slow (0.53 to 1.0) and fast (0.83 to 1.55) | the ramp bench runs at I/C(127) and I/C(0) of the corner |
| err_pct 3.14% at slow | the transistor frequency was averaged over three periods from the first edge, and at -40 C, 1.08 V the first period after release runs 10% long (444 against 405 ns at code 127) | the bench reads the last two of its three periods |

With these, the dev runs gave err_pct 0.33% (tt, before the last fix), 0.20% (slow) and 0.34%
(fast), and the search landed on the model's nearest code at each corner. What remains is mostly
the threshold step in operation, 0.4% under the DC step I_thr*R_t (dV_switched in the bench's log),
which leaves the model about 0.2% slow. The model's temperature and supply coefficients are zero:
it is right at the point where its parameters were taken.

## 16 The trim search on the model

Three failures came up with the search and its benches, in Icarus runs on the model.

| failure | cause | fix |
|---|---|---|
| a bench of 387 models in parallel grew to 21 GB | the model waited on en in a fork whose disabled branch Icarus 13 keeps until en changes, about 2.7 kB a half period | the model stops on en from a block of its own that disables the oscillating block; 20 ms of running now holds 8 MB |
| a 100 ns pulse on win in a gap ended the search on code 31, 4% off, with no flag | the pulse was counted as a window of one clk edge | a window shorter than a quarter of the target is dropped (review finding V1) |
| 2 of 1000 model dies end one code off the nearest (doc/records/search_dies.md) | each window's count lies within one count of f*W, so two counts compared may be 2 counts off where the rule allows a tie of one | none: the two dies miss by 1.46 counts at most, 0.07%, and the worst trimmed error over the 1000 dies is 0.238% |

## 17 CI time

make check took 33.8 min on 8 cores in the CI run of commit 84ca168, against the 30 minutes that CI
aims at. The run took 248 core-minutes, so even packed on 8 cores it needs 31 minutes, and the
faults, which signoff runs after every bench, add 2.5 minutes at the end, most of it the search
bench under its planted bug on one core. Bench bracket's 166 transients from power-up take about 70
core-minutes.

One attempt to cut it was run and not kept. Bracket and steps started from the biased, reset
operating point, with supply and en high from t = 0 and run held low by .ic while the operating
point is found. At tt that gave f0 5.2050 and f127 3.0087 MHz against 5.2049 and 3.0086 MHz from
power-up, in 38 s against 53 s for the bench (dev runs). At slow, mismatch sample 3, code 127, the
operating point failed with every method and step that run_point tries ("Transient op failed,
timestep too small"), a sample that runs from power-up. CI time stays on the pending list
(ci_time).

The CI run of commit cc5a5bd, with bench drift_dies (4 mismatch dies at slow, 8 transients each)
added, took 41.3 min, within the 45 minutes that bound it. Its ngspice runs took 332 core-minutes:
bracket 89, headroom 71, drift 42, drift_dies 38, delay 25, startup 24, model 20 and steps 13. The
bracket and headroom figures are higher than the earlier run's because their runs shared the cores
with more benches at once; the dies started at 29 min and ran last, so they set the end of the
run. No bench time was cut in this change.

## 18 The decision path against supply, temperature and dies

Before this change bench drift gave 1.05% (tt), 1.35% (slow) and 0.81% (fast), and on mismatch
dies at slow 1.40 and 1.52% (bench drift_dies, seeds 1 and 2, dev runs of commit dd078a2's
circuit). The worst point of every die was -40 C, 1.08 V, where t_over grows by 1.3 to 1.6% of the
half period. Bench delay at slow put the cause in the CMOS part of the decision path: from 1.08 to
1.32 V at 27 C the mean of the rising and falling decision delays at 0.64 mV/ns fell by 0.62 ns,
0.58 ns of it after the comparator's slewing node x, which passed eight gate stages before q. Over
temperature the analog part moved more (0.7 ns from -40 to 125 C at 1.2 V).

Three attempts were made, each with its split at the three corners or at slow and a dies record of
4 dies at slow (bench drift_dies, seeds 1 to 4). The table gives their figures, all from dev runs
on the oscillator with pc_ota extracted.

| attempt | drift tt / slow / fast | supply_shift tt / slow / fast | dies at slow, 4 seeds | kept |
|---|---|---|---|---|
| before | 1.05 / 1.35 / 0.81% | 1.21 / 1.57 / 0.93% | 1.40, 1.52% (seeds 1, 2) | |
| 1: q and qb from the NOR latch, two comparator output branches | 0.68 / 0.78 / 0.78% | 0.52 / 0.78 / 0.33% | 0.80, not split, 0.95, 1.00% | no |
| 2: one slewing node, guard, threshold drives from q | 0.74 / 1.00 / 0.81% | 0.95 / 1.22 / 0.72% | 0.99, 1.24, 1.25, 1.03% | yes |
| 3: attempt 2 with a flat share in the comparator current | slow 1.05% | slow 1.22% | 0.95, 1.08, 1.04, 1.20% | no |

The split behind these figures is given below for the slow corner: the largest change of each
term from the trim point over the nine points in % (dV/S in % of itself, the others in % of the
half period) on the nominal die, and the range of the t_over and t_rec changes over the dies of
each record (the die benches' own figures, from the trim point over their points).

| attempt | nominal dV/S, t_over, t_rec (%) | dies: t_over change (%) | dies: t_rec change (%) |
|---|---|---|---|
| before | -0.12 (at the worst point), +1.46, +0.60 | +1.31, +1.57 (seeds 1, 2) | +0.76, +0.55 |
| 1 | +0.59, +0.83, +0.61 | +0.53 to +0.90 (3 dies) | +0.47 to +0.78 |
| 2 | +0.61, +1.31, +0.42 | +0.99 to +1.44 | -0.41 to +0.57 |
| 3 | +0.62, +1.13, +0.42 | +1.05 to +1.34 | +0.42 to +0.51 |

- Attempt 1. The latch's own NOR nodes became q and qb, set and reset went low-active straight
  from the comparator, and the comparator got a second output branch, xn, so that each output was
  one inverter from a slewing node; the hysteretic stage got twice its current. Failure: on
  mismatch die 2 at -40 C, 1.32 V clk gave a 1.47 ns sliver at every falling decision. The two
  branches trip at different levels on a mismatched die, set and reset then act together, and the
  threshold switches, driven by q and qb a gate delay apart, kick vth 0.1 V down; the comparator
  answers the kick (review finding W1). The flat supply term of this form came from the same race
  and went with it.
- Attempt 2, built. Both comparator outputs come from the one node x (up = not x, dn = not up). The
  latch's set and reset each pass one NOR gate, and a guard lets each act only once q has stood
  for some ns (qd, q through a long-L inverter onto a cap_cmim), so that a kick the comparator
  answers right after a decision cannot undo it. pc_thr's switches get their own drives, qs and
  qbs, from q alone. Bench delay at slow: the largest t_d fell from 5.63 to 4.59 ns, the mean
  delay's change from 1.08 to 1.32 V at 27 C from 0.62 to 0.42 ns, and its spread over
  temperature at 1.2 V from 0.70 to 0.50 ns.
- Attempt 3. The comparator's current took a flat share (five of its ten constant-gm fingers
  replaced by two flat ones), which cut the temperature spread of the mean decision delay at slow
  and 1.2 V from 0.50 to 0.26 ns (bench delay). The hot points then lost what the falling delay had given
  them, and drift at slow rose to 1.05% (worst point 125 C, 1.08 V), where every die of its record
  now drifts most. Its worst die is 0.05% better than attempt 2's, its nominal die 0.05% worse, and
  it adds a second bias source to the comparator, so attempt 2 stands.

Trials that did not reach bench drift, each a bench delay run at slow on attempt 2 unless marked:
the set and reset gates merged into the latch's two complex gates (mean delay within 0.01 ns of
attempt 2); the hysteretic stage's cross-coupled loads at half and 1.5 times the diodes (mean delay
3.52 and 7.99 ns at 27 C, 1.2 V, change from 1.08 to 1.32 V -0.68 and -0.24 ns, against 3.96 and
-0.42 ns); the preamplifier at twice the current and half the load (3.53 ns, -0.48 ns). Four probes of the whole oscillator at
slow, 27 C, 1.08 and 1.32 V, on attempt 1: the threshold switches at half width (shift 0.85%), the
reversal switches' NMOS halves at twice the width (0.82%), PMOS-only reversal switches (t_over
30 ns, the incoming switch late) and the comparator's output mirrors at 0.4 times (1.17%).

`make drift-dies` on the circuit built (the circuit of commit cc5a5bd; its tt dies were run by the
target's own signoff command beside the slow ones, to share the cores, and the record was then
written by the target's last step) gives doc/records/drift_dies.md. At slow, 20 dies drift 0.948
to 1.323%, median 1.120%, and one die (seed 7) lies over the 1.3% that this change aimed at; at
tt, 10 dies drift 0.728 to 1.036%, median 0.889%. Every die split, with two decisions a period at
all nine points, and every die drifts most at 1.08 V, at -40 C on 16 of the 20 slow dies and at
125 C on the other four.

What remains of the supply term is spread over the blocks (section 19). The comparator and the
latch still carry 0.28 and 0.21% a 0.12 V step at slow, -40 C. Most of the latch's share reaches
dV, not t_over: the threshold switches' gate swing follows the latch's supply and moves the charge
they pass between the taps. supply_shift stays on the pending list after these three attempts.

## 19 Supply sensitivity by block

Bench supply_blocks (`make supply-blocks`) gives each block group its own supply pin in a copy of
pc_top and moves one group at a time by +0.12 V from the corner's supply, after the trim of bench
drift. The table gives df/f in % for each group before the change of section 18 (the record of
commit ae76747's circuit) and after it (dev runs of the same bench on the circuit built, attempt
2), at tt (27 C, 1.2 V) and at slow (-40 C, 1.08 V).

| group | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| pc_cmp (with its dummy) | +0.161 | +0.039 | +0.434 | +0.281 |
| pc_latch | +0.083 | +0.106 | +0.216 | +0.206 |
| pc_ota | +0.095 | +0.096 | +0.134 | +0.135 |
| pc_rev | +0.095 | +0.091 | +0.068 | +0.042 |
| pc_cap | +0.075 | +0.076 | +0.008 | -0.002 |
| pc_sink | +0.044 | +0.047 | +0.055 | +0.058 |
| pc_vi | +0.015 | +0.009 | +0.061 | +0.048 |
| pc_thr | -0.043 | -0.043 | -0.023 | -0.023 |
| every group together | +0.531 | +0.418 | +0.940 | +0.738 |

The single groups add up to the whole within 0.02% in every run. The comparator's share fell by a
factor of four at tt and by a third at slow, -40 C, where its hysteretic stage and output still
carry 0.36 ns of t_over a step. The latch's share moved little: at slow most of it is no longer
t_over (-0.10 ns against -0.15 ns before) but dV, through the gate swing of the threshold switches
that its qs and qbs drive. pc_rev now moves t_over and t_rec by -1.49 and +1.27 ns a step at slow
(-0.53 and +0.28 ns before), nearly cancelling. No single group left carries more than 0.29% a
step, so a further cut of the supply term needs the whole decision path and the OTA's headroom on
a supply of their own.

## 20 Code changes while the oscillator runs

Bench trim_change steps the code pins in the middle of a clk high phase while the oscillator runs,
and times every clk and q phase from there against the half period of the faster code. It runs
the steps 63-64, 0-127 and 127-0 at each corner and 64-63 and 64-96 at tt, as chains of codes in
one run each. The rows ask for no phase under 80% of the faster code's half period
(trim_change_phase), no q phase under 40% (trim_change_runts) and every period within 0.1% of its
final frequency 2 us after the step (trim_change_settle). The table gives the circuit as built,
with the code pins straight on both trim arrays (dev runs of the bench's first form, one step a
run, on the circuit of commit b62ffcc).

| step | tt phase | tt settled | slow phase | slow settled | fast phase | fast settled |
|---|---|---|---|---|---|---|
| 63 to 64 | 100.3% | 1.31 us | 51.6% | 2.09 us | 100.5% | 2.12 us |
| 0 to 127 | 53.6% | 2.28 us | 53.2% | over 2.2 us | 53.7% | over 2.2 us |
| 127 to 0 | 84.7% | 0.88 us | 65.9% | 1.08 us | 83.7% | 1.33 us |
| 64 to 63 | 99.7% | 1.30 us | | | | |
| 64 to 96 | 53.7% | 1.61 us | | | | |

No run gave a q phase under 40%. Two effects set these figures. A clear bank holds no charge (both
plates at the output), so a bank that joins takes Cb*(v_sum - v_out) from the summing node; the
common-mode part, 2*Cb*(vcmi - vcmo) with vcmi - vcmo = 100 mV, is only given back by the
summing-node servo in pc_sink, whose sink current moves the ramp meanwhile (sp and sn fell 27 mV at
63 to 64, tt, and came back with a time constant of about 380 ns). And the series switches, up to
256 um wide on the summing node, throw their channel and overlap charge onto sp and sn when they
turn off, and draw it when they turn on: the summing nodes moved by 0.4 to 0.7 V in the review's
probes.

Four attempts were made and reviewed; none was built. Each ran bench trim_change (dev) on a working
copy, and each was read by a reviewer who had no part in it (doc/design_review.rst, rounds Y, Z, AA
and AB).

| attempt | change | shortest phase | settling | why it was not kept |
|---|---|---|---|---|
| 1 | a register (pc_treg) loading t6..t0 at clk falling, right after a decision | 3.00 ns (2.3%) at tt, 63 to 64 and 127 to 0; 3.7 ns at slow | 2.32 us (tt, 0 to 127) | a clearing bank's switch charge kicks outp past the new threshold within the latch's guard of about 3 ns: two extra decisions |
| 2 | attempt 1, and each bank's bottom plate switched between the output and vcmo, its top plate always on the summing node | 100% at tt; 3.71 ns at slow, 127 to 0 | about 0.6 us (tt, 0 to 127); 2.11 us (slow, 63 to 64) | the joining switches' channels hang on the OTA outputs: f(127) fell 21% at tt, the trim steps grew to 1.84%, drift at slow rose to 1.40% and pm_cmfb fell to 28 deg |
| 3 | attempt 1, and a half-size dummy switch on the summing node for each series switch, with per-bit gate drivers | 3.00 ns at tt and 3.70 ns at slow, 127 to 0; 81.7% at tt, 63 to 64 | 2.26 us (tt, 0 to 127) | the dummy's gate lags its switch's by a gate; the dummies load the summing node at low codes (drift at tt 1.07% against 0.74%) |
| 4 | a register that sets bits at clk falling and clears them at clk rising, so that a change passes through the union of the two codes | 3.00 ns at tt (127 to 0, 63 to 64, 64 to 63), 11.04 ns (0 to 127) | 0.96 to 2.43 us at tt | a kick right after either decision undoes it, whatever its sign |

Two trials were not counted as attempts: a summing-node servo three times faster (rz of pc_sink,
on attempt 3; 0 to 127 at tt settled in 2.24 us against 2.6 us, and pm_servo stayed 93.8 deg) and
slow code inverters (L of 4 and 8 um) with the pins straight on the arrays (63 to 64 at tt gave a
9.61 ns phase). In the third review, the code stepped 1.7 ns after clk rising with no register
gave no runt, with shortest phases of 81.1% at tt and 69.7% at slow.

Loading the code at a decision is the worst place: the comparator has just flipped, the guard is
short, and any kick of the summing nodes is read as a new decision. The kick has to be cut at its
source. The ways on are a clear bank that already holds its share of charge without putting a
switch on the output (a parked plate from a low-impedance buffered level, with both gates of each
switch driven by one node) and a summing-node servo that returns common-mode charge without
moving the differential ramp. trim_change_phase, trim_change_settle and the planted fault of a
register bypass stay on the pending list; trim_change_runts is met by the circuit as built for
steps in the middle of a high phase, and a step just after a clk rising edge fails (datasheet
section 4.6, pending item trim_change_positions).

The trim search's flow is timed at a 75 ns clock.

## 21 Bench time with the code-change bench

Bench trim_change adds about 90 us of oscillator transient in seven runs, and the model bench now
runs its block benches at five conditions, so CI grows by about 45 core-minutes. Bench
trim_change runs at a 4 ns largest step, which moved f by 0.002% against 2 ns (section 14), far
inside the 0.1% its settling is judged by.

A shorter bench bracket was tried and not kept: one run a sample starting at code 127, reading
f127 over the three periods to the fourth edge, then stepping the code to 0 mid-ramp and reading
f0 over the last three periods 2.1 us later. On the nominal die it agreed with the two runs within
0.05% (dev runs: f0 4.3787 and 6.4761 MHz, f127 2.5065 and 3.7354 MHz at slow and fast, against
4.381, 6.476, 2.507 and 3.735 MHz), but in a CI run of commit bee69fa, stopped after 24 minutes,
its runs took 114 s of one core each (61 runs), about 157 core-minutes for the bench against 89
for two runs a sample in the CI run of commit cc5a5bd. The same run's drift transients took 56
core-minutes against 42 there, so the machine ran about a third slower, but the one-run form
still cost more; the cause was not traced. Bench bracket keeps two runs a sample.
