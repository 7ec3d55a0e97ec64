# pintail-clock review table

The plan was reviewed before design work; its ten findings (R1 to R10) and the test or run that
now covers each are listed below. Results are from the schematic netlists; "CI" means the run of
`make check` (`.ci/run`) recorded in the README, and "dev" a single bench run with
`signoff sim signoff/pintail.toml BENCH --corner X --samples 0`. The second review's case is in
`doc/design_review.rst`.

## 1 Findings and their runs

The table gives each finding, what covers it, and the result.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | the summing-node step at each reversal | bench drift prints step_mv at every point (row reversal_step, 1 mV); bench tail moves the OTA tail by 0.8 and 1.2 times (row tail_sensitivity, 0.1%) | CI: step_mv 1.86 mV (tt), 3.42 mV (slow), 0.99 mV (fast), down from 9.5 to 21.7 mV in the first cut after 1 pF went on the taps, vcmo and vcmi; the tail moves f by 1.33% at tt. Both missed, pending |
| R2 | the loop delay counts four times a period | bench delay: pc_thr, pc_cmp, pc_latch and pc_rev biased by pc_vi, with outp driven through 5 kohm and the code-64 capacitor bank, fed 0.64 and 1.16 mV/ns ramps at -40, 27 and 125 C (rows decision_delay, 2 ns, and decision_delay_spread, 0.2 ns) | CI: t_d 5.24 ns (tt), 6.27 ns (slow), 4.94 ns (fast); spread over temperature 1.24, 1.59 and 1.09 ns. Both missed, pending (design notes, section 7) |
| R3 | the composite resistor share | `make resistors` (design/resistor_share.py), resistor-only decks at res typ, wcs and bcs | share 0.93: worst drift 0.552% (typ 0.419%, wcs 0.552%, bcs 0.452%) |
| R4 | the CMFB sense-node pole | bench stab prints the sense network's lag at the CMFB crossover and its equivalent pole (row sense_lag, 18.43 deg, a pole 3 times above the crossover) | CI: lag 0.18 deg (tt), 0.10 deg (slow), 0.40 deg (fast), so the equivalent pole lies over 100 times above the CMFB crossover (29 to 31 MHz); met |
| R5 | run sequencing and a glitch-free clk | bench startup: en rising, en rising from rail states, a 2 us supply ramp with en high, en low pulses of 50 ns and 1 us in a high phase (rows startup_early_edges and startup_runts, both 0) | CI: 0 edges before run and 0 runt pulses at every corner; first edge 4.12, 5.04 and 3.39 us after en, 3.39, 4.52 and 2.41 us after the 2 us ramp. The 1 ms ramp is not run (pending) |
| R6 | loops opened at ports, at a valid operating point | bench stab: double injection at the break ports (vo/vg, cmo/cmi, svo/svg, OTA inputs) of the leaf cells wired as in pc_top, codes 0 and 127, and sat_violations at the operating point (row saturation, 0) | CI: margins integrator 87.9 to 88.0 deg, CMFB 65.6 to 68.9, servo 80.8 to 93.4, V-to-I 67.1 to 71.1; sat_violations 0. A block-level current-step ring-down at code 127 (dev run, not in a bench) rose with no overshoot at each corner, as 88 deg predicts. The CMFB compensation-slip fault is not built (pending) |
| R7 | headroom on the extracted core | bench headroom maps pc_ota's transistors by their terminal nets; tests/test_netlist.py holds a renamed, split and swapped netlist and a missing device | tests pass in CI; the bench runs on the schematic until pc_ota is drawn |
| R8 | switches at slow-cold | bench headroom prints vth_settle_ns, the on-resistance of every switch and R_on*C of each trim bit at slow; design/pdm/potentials.txt has a row per switch | CI, slow, 40 samples: vth settles within 1 mV in 10.6 to 12.5 ns (target 5 ns, pending as vth_settle); R_on*C of the trim bits 0.135 to 0.177 ns (target 0.2 ns, met); a dev run listed every switch's R_on at slow (tap selector 11.8 and 16.7 kohm, reversal 17.6 and 21.1 kohm, trim bit 0 4.8 kohm) |
| R9 | trim search edge cases | not built (signoff/pending: search) | not run |
| R10 | CI time | per-bench wall times of the CI run in the README | CI: 31 min 16 s for the whole `signoff run` on 8 cores, per-bench spans in the README |
