..
   ---------------------------------------------------------------------------
   design_review.rst  review findings of the plan and its revisions
   ---------------------------------------------------------------------------

Design review
=============

The plan and each later change of the architecture were read against the specification by
reviewers who had no part in them. They worked cases by reading and arithmetic, and in the later
rounds by operating-point, ac and transient runs. The rounds recorded here are the plan (R1 to
R10), a second reading of the plan (case S1), the half-period revision (R11 to R15), the circuit
change that followed it (R16 to R19), two readings of the OTA bias change for headroom at the
slow corner, one of its first form (T1 to T8) and one of the form built (U1 to U7), a reading
of the model, the trim search and its flow (V1 to V11), with sequence benches of the search on
the model in Icarus, two readings of the shorter decision path, one of its first form (W1 to
W3) and one of the form built (X1 to X3), with transients on mismatch dies, and four readings of
attempts at code changes while running, none of which was built: a trim register loading at clk
falling (Y1 to Y10), bottom plates parked at vcmo (Z1 to Z7), dummy switches on the summing node
(AA1 to AA6) and a register that sets at one clk edge and clears at the other (AB1 to AB6), each with
runs of bench trim_change. The findings
of the first and third rounds are stated in full in the project's design review of the plan;
this table keeps each failing case short.

Results name their run. "CI" is the run of ``make check`` on a clean clone recorded in the README
(section 2), "dev" a single bench run with ``signoff sim signoff/pintail.toml BENCH --corner X``
or a short deck of one block, and "crossings" the run of ``make crossings`` in doc/design-notes.md, section 12. Oscillator
figures are from the oscillator with pc_ota extracted from its layout and the other blocks as
schematics, unless they say otherwise.

1 Findings and their runs
-------------------------

The table gives each finding, its severity, the fix, the test or run that covers it, and the
result.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Each OTA output carried the full capacitor current, so the summing-node differential
       flipped by about 2I/gm at every reversal: drift of +7% and -9% at the temperature ends.
     - High
     - Switched copies of the currents at the OTA outputs (asrc, asnk in pc_rev).
     - Bench drift prints step_mv (row reversal_step, 1 mV); bench tail moves the OTA tail by
       0.8 and 1.2 times (row tail_sensitivity, 0.1%).
     - CI: step_mv 0.77 mV (tt), 1.90 mV (slow), 0.29 mV (fast), against 1.86, 3.42 and 0.99 mV in the first cut. Tail: 0.93% (1.33% in the first cut) at tt. Both missed, pending.
   * - R2
     - The loop delay counts four times a period, and a weak comparator on a flat tail gives
       t_d of 4 to 12 ns, drifting 0.5 to 1.4% of f.
     - High
     - 4 t_d in the equation; a low-capacitance preamplifier; the comparator on the
       constant-gm current.
     - Bench delay: the decision path fed 0.64 and 1.16 mV/ns ramps through the outp impedance
       at -40, 27 and 125 C (rows decision_delay, 2 ns, decision_delay_spread, 0.2 ns).
     - CI: t_d 4.87 ns (tt), 5.63 ns (slow), 4.62 ns (fast); spread 1.02, 1.23 and 0.94 ns. Missed, pending.
   * - R3
     - The composite resistor was budgeted at typical only; rsil with rhigh drifts 2% or more
       at the res corners.
     - High
     - rppd with rhigh; the share set over res typ, wcs and bcs.
     - ``make resistors`` (design/resistor_share.py); the drift row at every corner.
     - Share 0.93 gave the flattest unit (0.552% worst). The share is now 0.955, tilted to
       about +60 ppm/K to cancel the rise of f with temperature (design notes, section 9);
       drift row met at every corner, CI: 1.07% (tt), 1.36% (slow), 0.82% (fast).
   * - R4
     - The CMFB sense node's pole near 2 MHz left at most 31 deg of margin.
     - High
     - Bypass each sense resistor with cap_cmim (now 60 fF, design notes section 9).
     - Bench stab prints the sense-network lag at the CMFB crossover (row sense_lag,
       18.43 deg); the planted fault cmfb_bypass (bypass drawn 1.2 um square) must fail
       pm_cmfb.
     - CI: lag -5.5 deg (tt, a lead), 7.5 deg (slow), -5.4 deg (fast), pm_cmfb 79.9 to 96.2 deg; the fault is caught, pm_cmfb -4.36 deg at fast
       (23.3 deg at tt in a dev run of the patched copy).
   * - R5
     - Release came while the bias was ramping, run drove nothing, and en falling could cut a
       high phase short.
     - High
     - run, from a timer after the reference current is up, releases pc_rev and pc_latch; clk
       stops only after a high phase.
     - Bench startup: en rising, rail states, a 2 us supply ramp, en low pulses (rows
       startup_early_edges, startup_runts, both 0).
     - CI: 0 edges before run and 0 runt pulses at every corner; first edge 4.03, 4.87 and 3.35 us after en, 3.34, 4.39 and 2.40 us after the 2 us ramp. The 1 ms ramp is not run (pending, startup_ramp_1ms).
   * - R6
     - The stability bench could not open the loops that close inside one cell, and a frozen
       reversal railed the operating point.
     - Medium
     - Break points as ports joined in pc_top; reversal frozen make-before-break.
     - Bench stab: double injection at the break ports, codes 0 and 127, and sat_violations at
       the operating point (row saturation, 0).
     - CI: integrator 88.0 to 88.3 deg, CMFB 79.9 to 96.2, servo 91.3 to 97.6, V-to-I 67.2 to 71.1; saturation 0 at every corner.
   * - R7
     - signoff renumbers extracted devices, so margins by schematic name cannot be read on the
       extracted core.
     - Medium
     - Bench headroom maps transistors by their terminal nets.
     - tests/test_netlist.py; bench headroom on the extracted core.
     - Tests pass in CI. CI, slow, 40 samples on the extracted core: least margin 40.8 mV least, 2 of 40 samples under 50 mV at xm_pcas_p (32.5 mV and 9 samples in the first cut); missed, pending.
   * - R8
     - Minimum-length switches at mid-rail are off at ss, -40 C, 1.08 V; the tap mux settles
       slowly.
     - Medium
     - A potentials row per switch; R_on*C of the trim bits at 0.2 ns or less.
     - Bench headroom prints vth_settle_ns, R_on of every switch and R_on*C of each bit;
       design/pdm/potentials.txt.
     - CI, slow: vth settles in 11.1 to 12.5 ns (target 5 ns, pending as vth_settle); R_on*C of the trim
       bits 0.154 to 0.188 ns (target 0.2 ns, met). Switch overdrive pending (switch_overdrive).
   * - R9
     - The trim search never measures code 0, wraps past 127 and may keep the wrong code.
     - High
     - Stored counts, code 0 measured, 127 an end case, a saturating counter.
     - search_tb, with the model.
     - Not built (pending: search).
   * - R10
     - CI time was not shown to fit 30 minutes.
     - Low
     - Runs from power-up counted by edges; faults on short benches.
     - Per-bench spans in the README.
     - CI: 33.9 minutes for the whole of .ci/run (README, section 2), over the 30 minutes aimed at.
   * - S1
     - With en low nothing defined the summing nodes and outputs; a release on reference
       current alone would start the oscillator with the loops unsettled.
     - High
     - run waits for a timer of about 3 us after the current is up; pc_ota pulls its inputs and
       outputs to vss while en is low.
     - Bench startup, run "rails" (rows startup_rails, startup_runts, startup_early_edges).
     - CI: first edge from rail states 4.03, 4.87 and 3.35 us after en at tt, slow and fast; no runt pulse and no early edge.
   * - R11
     - A faster comparator fires twice on the kick at a tap change (tt at 1.32 V and 125 C).
     - High
     - A blanking window in pc_latch, only if a second decision appears.
     - Bench drift counts decisions per period at every point (row second_decisions, 0); bench
       delay counts q edges per ramp leg at 1.08, 1.2 and 1.32 V (row second_decisions_path, 0).
     - CI: 0 extra decisions at every corner in both benches; crossings: 0 at five crossings
       (fs not measured). No blanking window was needed.
   * - R12
     - The supply part of t_over sits in the CMOS part of the decision path.
     - High
     - t_d budgeted as an analog and a CMOS part; the CMOS part held to a few strong gates.
     - Bench delay prints t_d_analog_ns and t_d_cmos_ns at 1.08, 1.2 and 1.32 V and -40, 27,
       125 C (row decision_delay_cmos, 0.5 ns).
     - CI: CMOS part 1.23 ns (tt), 1.65 ns (slow), 0.89 ns (fast), analog part 4.11, 4.28 and 4.01 ns. Missed, pending.
   * - R13
     - The split's allowances did not sum below the limit.
     - High
     - Budget by the signed sum at each of the 9 points.
     - Bench drift prints the split at every point (rows integrator_lag_spread and
       overshoot_spread, 0.3%).
     - CI: the split at the worst points is in the design notes, section 9; drift met at every
       corner. Both spread rows missed, pending.
   * - R14
     - The ramp copy crosses a reversal gate and keeps less Vds than the threshold copy.
     - High
     - A replica of the conducting reversal switch in the ithr path (pc_thr).
     - Bench drift prints dV and S apart at every point.
     - Dev runs at tt, 27 C: the change of dV/S from 1.08 to 1.32 V fell from 0.22 to 0.13 ns
       with the replica. The dV/S change over the nine points (0.51 to 0.62%) now holds the
       composite's deliberate tilt, so it cannot show the current ratio alone.
   * - R15
     - The cascode-bias branch on the constant-gm current would leave the folding source short
       at cold.
     - High
     - The cascode branch stays on the flat iota (its own diode, vbf, in pc_ota).
     - Bench headroom at slow, 40 samples (row headroom_vds); ``make pdm`` at ss, -40 C and at
       tt and ff, 125 C, 1.08 V.
     - CI: 40.8 mV least, 2 of 40 samples under 50 mV at xm_pcas_p (32.5 mV and 9 samples in the first cut); missed, pending. PDM at 125 C, 1.08 V: folding source 21 mV (tt) and 9 mV (ff), NMOS sink
       9 mV (ff) above Vdsat, under 50 mV; pending as ota_hot_headroom. CI (9743d87): 64.7 mV least,
       met, with a small constant-gm share at the top of the string (T1 to U7); the PDM
       figures at 125 C were revised (doc/design-notes.md, section 13): sink 36 mV at ff.
   * - R16
     - Longer reversal switches (L = 2 um, about 8 um wide for 25 mV) put 435 to 490 fF on each
       output, against 20 to 36 fF today, more than the smaller bypass saves: t_rec of 9 to
       10 ns.
     - High
     - Keep L = 0.5 um; carry the ratio by the replica alone.
     - Bench drift's t_rec at every point.
     - CI: t_rec 5.05 ns (tt), 5.58 ns (slow), 4.45 ns (fast) at the trim point (row integrator_lag, 3 ns, pending).
   * - R17
     - The constant-gm cell's current moved 9.3% from 1.08 to 1.32 V at tt, 27 C (xnc2's drain
       follows vdd): about 0.31% of the half period at tt, 125 C, 1.08 V.
     - Medium
     - Cascodes on the cell's NMOS side.
     - A dc op of pc_vi at 1.08, 1.2 and 1.32 V at seven corner and temperature points.
     - Dev: 10 to 12% peak to peak before, 1.8 to 2.9% after (the rest is the output mirrors'
       own Vds).
   * - R18
     - Dropping one inverter from each comparator output swaps cp and cn, and the loop sense
       reverses.
     - Medium
     - Keep the parity: no inverter was removed; the output stage runs at full current.
     - Every oscillator bench (a swapped parity gives no oscillation).
     - CI: every corner oscillates with 0 extra decisions.
   * - R19
     - A 50 mV lower vcmo (replica diode 0.45 um) takes the NMOS cascode margin at ff, 125 C,
       1.08 V from 95 to 30 mV.
     - Low
     - About 25 mV lower: replica diode 0.36 um.
     - Bench headroom at slow, 40 samples; ``make pdm`` at 125 C.
     - CI: 40.8 mV least, 2 of 40 samples under 50 mV at xm_pcas_p (32.5 mV and 9 samples in the first cut); missed, pending. PDM at ff, 125 C: NMOS cascode 85 mV.
       After the change of T1 to U7, CI (9743d87): 64.7 mV least, met.
   * - T1
     - The constant-gm share of the cascode string, carried by five 5.4u/1u fingers in series,
       keeps four of them in triode: bench headroom -89.6 mV at xm_pbias_gm5 (slow, 2 samples),
       bench stab 4 devices out of saturation at tt and 6 at fast.
     - High
     - One saturated finger on vbn feeds the string's top third of a unit.
     - Rows headroom_vds and saturation.
     - CI: saturation row 0 devices at tt, slow and fast; headroom_vds 64.7 mV least in 40
       samples, met.
   * - T2
     - PMOS cascodes on the CMFB loads leave saturation at 125 C: their Vsd is Vsg(load) minus
       the folding source's Vsd, 0.08 to 0.16 V against a Vdsat of 0.18 V (DC margin -87 mV at
       ff, 125 C, 1.32 V; bench stab at fast: 2 devices).
     - High
     - Cascodes dropped; the CMFB tail fingers go 5.4 to 5.6 um to take up the common-mode error
       at the binding corner.
     - Row saturation at every corner; bench headroom at slow.
     - CI: saturation row 0 devices at every corner. Dev (DC, nominal): common mode 10.3 mV
       under vcmo at slow, 15.5 mV before.
   * - T3
     - The series stack carried 0.81 to 1.03 of a fifth of a constant-gm finger, not a fifth.
     - Medium
     - The stack is gone (T1).
     - None needed.
     - Closed with T1.
   * - T4
     - The folding node's shift at 125 C holds within 4 mV only at 1.08 V (5.5 to 8.9 mV at
       1.32 V), and at ss, 125 C, 1.08 V, wcs the PMOS cascode binds: 28.2 to 24.8 mV.
     - Medium
     - Not fixed: at 125 C each process corner binds in another device; recorded in
       ota_hot_headroom.
     - DC margins at six corners (doc/design-notes.md, section 13); ``make pdm`` at 125 C.
     - Dev (DC): PMOS cascode at ss, 125 C, 1.08 V, wcs 19 mV before, 16 mV after; ``make
       pdm``: NMOS sink 36 mV at ff, 125 C. Pending as ota_hot_headroom.
   * - T5
     - The widened string diode (10.3 um) did not keep vbp_diode's level: boost-load current
       -7.5% at slow.
     - Low
     - The boost loads got their own diode on a flat finger; loads 7.5 um.
     - Bench stab's saturation row; DC sink margin.
     - Dev (DC): sink 262 to 265 mV at slow, 34 to 36 mV at ff, 125 C, 1.08 V. CI:
       saturation row met.
   * - T6
     - The integrator lag grows 0.16 to 0.22 ns at 125 C with the change (fast, 125 C, 1.08 V:
       3.88 to 4.10 ns); f moves at most 0.03% at fixed codes.
     - Low
     - None; the lag is a fixed share the trim takes out, and drift holds.
     - Bench drift's t_rec and the drift row at every corner.
     - CI: t_rec 5.16, 5.63 and 4.61 ns at the trim point (5.05, 5.58 and 4.45 ns before);
       drift 1.05, 1.35 and 0.81%, met.
   * - T7
     - A headroom run was made on a later form of the circuit than the one under review.
     - Process
     - Each figure in doc/design-notes.md, section 13, names the netlist that made it; stab
       and headroom ran on the same netlist.
     - None.
     - Recorded.
   * - T8
     - The drawn core followed another form of the circuit than the one under review.
     - Process
     - The layout follows ip/pc_ota.spice as submitted.
     - LVS in signoff/ota.toml.
     - CI: 83 devices and 12 ports match.
   * - U1
     - At ss, 125 C, 1.08 V, wcs the PMOS cascode binds, and both parts of the change take margin
       from it: 28 to 18 mV nominal at vod = +120 mV; in 40 DC mismatch seeds at +140 mV, 12
       under 0 mV (least -16.5 mV) against 4 before.
     - Medium
     - Not fixed: the same string and tail serve slow, where the row is judged. Recorded in
       ota_hot_headroom with its figures.
     - DC margins at six corners (doc/design-notes.md, section 13).
     - Dev (DC): 19 to 16 mV nominal. Pending (ota_hot_headroom).
   * - U2
     - The comment claimed the folding node stays within 5 mV at 125 C "where the folding
       source binds"; at ss, 125 C the PMOS cascode binds.
     - Low
     - Comment corrected.
     - Reading ip/pc_ota.spice.
     - Corrected.
   * - U3
     - The CMFB tail comment gave the folding sources' Vds as 0.22 V (0.20 V with the change)
       and "within 6 mV of vcmo at 125 C" (+6.5 mV at ff, 125 C, 1.32 V, wcs).
     - Low
     - Comment corrected.
     - Reading ip/pc_ota.spice.
     - Corrected.
   * - U4
     - The string's copies carry 1.15 to 1.43 times their diodes' currents, not one finger each.
     - Low
     - Comment corrected; the folding-node shift was read off simulation.
     - Reading ip/pc_ota.spice.
     - Corrected.
   * - U5
     - The 7.5 um boost loads do not restore the old load current (+6.9% at slow), and the
       comment ended mid-sentence.
     - Low
     - Comment corrected to say what the width does (the sink and NMOS cascode split at ff,
       125 C).
     - DC margins at ff, 125 C.
     - Corrected.
   * - U6
     - Supply current rises about 15 uA at typical; the cascode bias takes about 24.5 uA.
     - Low
     - None: 300 uA holds at typical.
     - Row idd.
     - CI: 221.3 uA at typical (206.1 uA before), met.
   * - U7
     - The design notes described an earlier form of the change.
     - Process
     - Section 13 rewritten for the change as built, each figure with its run.
     - Reading doc/design-notes.md.
     - Rewritten.
   * - V1
     - A 100 ns pulse on win in the gap after the first window is counted as a window of one clk edge:
       the search clears bit 5 and ends on code 31, 4.0% off, with no flag.
     - Medium
     - pc_search drops a window shorter than a quarter of the target (500 counts) and waits for the
       next one at the same code.
     - Sequence bench of the review, case 1, on rtl/pc_search.sv and the model (dev); search_tb.
     - Code 40 with count 2000, the nearest code (dev); search_tb CI: 0 failures in 388 cases.
   * - V2
     - en low for 20 us inside a window: the count reads 1969 against 2068, and the search returns
       code 32 (3.5% off) with no flag.
     - Medium
     - None in the logic: clk stops with en. The trim procedure requires en high through the search
       and rejects a part whose count lies more than 20 counts from 2000.
     - Sequence bench of the review, case 2 (dev); doc/datasheet.md, section 7.
     - Code 32 with count 1971 (dev): rejected by the 20-count rule.
   * - V3
     - start raised 400 ns after rst_n rises, or a 50 ns start pulse, starts no search: rst_n's
       synchroniser still holds the logic in reset.
     - Medium
     - The trim procedure gives the timing: start at least 2 us after rst_n rises and high for at
       least 1 us.
     - doc/datasheet.md, section 7; search_tb starts each case 1 us or more after reset.
     - Written down.
   * - V4
     - signoff/pintail.toml had no bench search_tb and no fault entry for the planted search bug.
     - Medium
     - Bench search_tb and the fault search_last_code added.
     - CI: rows search_bench and search_reset, fault search_last_code.
     - CI: search_bench 0 failures, search_reset 0 unknown bits; with the fault, 127 failed cases.
   * - V5
     - The planted mirror fault (six fingers on ithr) stopped the model bench: its current check
       allowed 10% between I_thr and I.
     - Medium
     - The check allows 50%, a broken bias, so that a mirror slip shows in the model's I_thr.
     - Unit tests of benches/model_params.py; CI fault ithr_mirror (bracket_top).
     - CI: with the fault, code 0 gives 3.695 MHz at slow and bracket_top fails.
   * - V6
     - The flow's clock was 200 ns, but the search runs at code 0 after reset, up to 6.41 MHz (156 ns)
       at fast.
     - Low
     - 150 ns clock.
     - CI: bench flow, rows flow_slack_slow and flow_slack_fast.
     - CI: 0 violations, slack 0.520 ns (slow) and 0.187 ns (fast).
   * - V7
     - The model called its slope term the integrator's gain error 1/A, but finite OTA gain would make
       the ramp slower than I/C, not faster.
     - Low
     - Named the slope error g, measured, with its cause left open (doc/design-notes.md, section 15).
     - Reading model/pc_model.sv and the datasheet.
     - Corrected.
   * - V8
     - The model's first edge came a whole half period after run; on transistors it comes 8 to 60 ns
       after run.
     - Low
     - The first ramp runs half the step: (dV/2)/S + t_d + t_rec.
     - Model trace at code 52, tt parameters (dev).
     - First edge 65 ns after run.
   * - V9
     - The model bench kept the last of two search lines, and a garbled number raised outside its
       handler.
     - Low
     - Repeated lines and unread numbers fail as measurement errors.
     - tests/test_model.py.
     - Tests pass.
   * - V10
     - The dev figures of err_pct at tt and fast came from a bench that averaged the first period.
     - Low
     - Figures taken again from the CI run.
     - CI: row model_agree.
     - CI: err_pct 0.35% (tt), 0.20% (slow), 0.39% (fast).
   * - V11
     - The datasheet read the flags as a 0.5% limit and gave 3.7 ms for 8 windows.
     - Low
     - Flags described as the end codes' counts; 3.54 ms for 7 windows, 4.04 ms for 8.
     - Reading doc/datasheet.md.
     - Corrected.
   * - W1
     - The first form took the comparator's two outputs from two slewing nodes, x and a
       complementary copy xn. On a mismatch die the branch that asks for the new state can trip
       before the one that releases the old, so set and reset act together, q = qb = 0, and the
       threshold switch gates, then a gate delay apart, kick vth by 64 to 100 mV and the
       comparator answers: clk gave a 1.47 ns high sliver (slow, -40 C, 1.32 V, code 64, seed 2).
       Three of 8 dies at -40 C, 1.08 V held q = qb = 0 for up to 1.88 ns.
     - High
     - Both outputs from the one node x (dn = not up); a guard in pc_latch lets each input act
       only once q has stood for some ns; the threshold switches driven from q alone (qs, qbs),
       one inverter apart.
     - Transients of the first form on 8 dies (review decks); bench drift_dies at slow on 4 dies
       of each form (dev); bench drift on the first form had reported the die as unsplit, with
       4 decisions a period at -40 C, 1.32 V.
     - First form: sample 2 unsplit, 4 decisions a period. Form built: 4 dies, 2 decisions a
       period at every point, drift 0.99 to 1.25%.
   * - W2
     - With two slewing nodes, the delay from xn to q took 1.25 to 1.41 ns on clean dies and 1.71
       to 3.34 ns on three others (slow, -40 C, 1.08 V): the offset moved the delay, not the
       threshold.
     - Medium
     - As W1: one slewing node.
     - The review's transients of the first form; bench drift_dies on the form built.
     - Form built: t_over changes 0.99 to 1.44% of the half period over 4 dies (dev).
   * - W3
     - pc_cmp still named the hysteretic stage 20 uA; it carries about 40 uA.
     - Low
     - Comment corrected.
     - Reading ip/pc_cmp.spice.
     - Corrected.
   * - X1
     - Bench stab leaves pc_latch out and holds q, qb, runr and ena; the new threshold switch
       drives qs and qbs were left to their wire loads, and at tt the operating point put vth at
       0.524 V where phase a needs tap_hi, 0.616 V.
     - Low
     - stab holds qs and qbs, and fails when a latch output that another block uses has no
       level.
     - tests/test_stab.py; bench stab in CI.
     - Tests pass; the margins had moved by 0.12 deg or less.
   * - X2
     - The CMOS part of the set decision still moves 0.705 ns from 1.08 to 1.32 V at slow,
       -40 C (0.716 ns before), although the chain fell from about nine gates to five: the
       supply term sits in the comparator up to its first inverter. The drift gain came from
       the analog part, whose spread fell from 1.32 to 0.71 ns.
     - Medium
     - None in this change: supply_shift stays pending after three attempts (design notes,
       sections 18 and 19), with a supply of their own for the comparator and the first gates
       named as the way on.
     - Bench delay at slow before and after (dev); the review's decks at slow, code 127.
     - Recorded; supply_shift pending.
   * - X3
     - The change had raised the workers of benches delay and drift from 2 to 3, so that a bench
       started more ngspice runs than the others.
     - Low
     - Both back to 2.
     - Reading benches/delay.py and benches/drift.py.
     - Corrected.
   * - Y1
     - The trim register's first netlist did not load: one PMOS of the bit cell carried five
       nodes.
     - Low
     - The extra node removed.
     - The review's run of bench trim_change's decks (dev).
     - Loads and runs.
   * - Y2
     - With the register alone, every code change that clears a bank gave a 3 to 4 ns clk phase
       and two extra decisions (tt 63 to 64: 3.00 and 6.90 ns; tt 127 to 0: 3.00 and 27.66 ns;
       slow and fast 63 to 64 alike). The clearing banks' PMOS series switches, up to 256 um wide
       on the summing node, threw their channel and overlap charge onto sp and sn, which rose
       0.4 to 0.7 V; outp stayed above tap_hi for about 6 ns while the latch's guard held for
       about 3 ns.
     - High
     - Attempt not built; three later attempts (rows Z, AA, AB) did not remove the kick either,
       and trim_change_phase stays pending (doc/design-notes.md, section 20).
     - Mid-ramp code steps in the review's decks and bench trim_change (dev), tt, slow, fast.
     - Register alone: 2.3 to 3.2% of the faster half period.
   * - Y3
     - Settling to 0.1% took 2.2 to 2.3 us with the register and 2.28 us without it (tt 0 to
       127): a bank that joins with no charge takes Cb*(v_sum - v_out) from the summing node,
       whose common-mode share, 2*Cb*(vcmi - vcmo), only the slow summing-node servo gives back;
       the sink current it moves meanwhile changes the ramp. A trial with half-size dummy
       switches on the summing node removed the runts but settled in 2.6 us (tt, 0 to 127).
     - High
     - None built; trim_change_settle stays pending, with a servo that returns common-mode charge
       without moving the ramp named as the way on.
     - Bench trim_change (dev) on the circuit as built, with the register, and with the dummies.
     - doc/design-notes.md, section 20, gives each attempt's figures.
   * - Y4
     - The code problem is present without the register at this commit: tt, 0 to 127 mid-ramp
       gives a 50.80 ns phase, 53.6% of the faster half period.
     - High
     - None built (as Y2).
     - Bench trim_change (dev) on the circuit as built.
     - Recorded; trim_change_phase pending.
   * - Y5
     - The bench's first count of extra decisions compared q edges with clk edges; clk is q
       buffered, so a runt shows on both and was counted as none.
     - Medium
     - A q phase shorter than 40% of the faster half period counts as a runt; the figure is the
       runts summed.
     - tests/test_trim_change.py (a train with a 3 ns and a 7 ns phase).
     - Passes.
   * - Y6
     - Setup and hold of the register: the new code is taken up to 180 ps after the pins' edge
       at the source clk edge and the old one kept from 200 ps; a mixed capture sets the new set
       bits with the old clear ones, the slower code, so it cannot make a short phase. The 5 ns
       window asked of the writer has a wide margin.
     - Holds
     - None; the register was not built.
     - The review's aperture decks, pc_treg alone, tt.
     - Holds at tt; slow and fast not run.
   * - Y7
     - Start-up with a code set while en is low: the register is transparent while runr is low,
       and the first edge and the half period match the circuit without it to 0.2 ns.
     - Holds
     - None.
     - The review's decks, tt, codes 63, 64 and 127.
     - Holds.
   * - Y8
     - The register adds 0.43 uA at code 64, tt, and leaves f unchanged to 0.1 kHz.
     - Holds
     - None.
     - The review's bench supply run (dev).
     - 250.13 uA against 249.70 uA.
   * - Y9
     - The trim search reads the code half a period after it writes it and starts to count two
       clk rising edges later at the earliest, so its first window is whole.
     - Holds
     - None.
     - Reading rtl/pc_search.sv.
     - Not simulated.
   * - Y10
     - en pulses: ena = en or qb keeps a high phase to its own decision; runr falls with run and
       the register turns transparent only once clk has stopped.
     - Holds
     - None.
     - Reading ip/pc_latch.spice and ip/pc_treg.spice.
     - Not simulated.
   * - Z1
     - Second form (banks' bottom plates switched between the output and vcmo, not built): 127 to
       0 at slow gave a 3.71 ns clk phase and two extra decisions. The plate between the join and
       park gates is not low-impedance (park gate 105 kohm at slow), so the join gate's charge
       still reached the summing node through the bank; sp rose to 1.08 V.
     - High
     - Form not built.
     - The review's bench trim_change and a probe deck at slow (dev).
     - 3.1% of the faster half period.
   * - Z2
     - Second form: 63 to 64 at slow settled in 2.11 us.
     - High
     - Form not built.
     - Bench trim_change at slow (dev).
     - 2.11 us against 2 us.
   * - Z3
     - Second form: the joining gates' channel and junction capacitance moves with the OTA output,
       about 47 fF a unit against 31 fF of MIM, so each joined unit costs 1.6 to 2.8 times its
       capacitance in period: trim steps 0-1 of 1.07% and 63-64 of 1.84% at tt against 0.8%;
       f(127) fell 21% at tt.
     - High
     - Form not built: the series switches stay on the summing node.
     - Bench steps at tt (dev, codes 0, 1, 63, 64).
     - As stated.
   * - Z4
     - Second form: the OTA carries the switches' load current; at slow t_rec rose from 5.31 to
       10.20 ns, drift from 1.00 to 1.40%, reversal step from 1.91 to 3.19 mV.
     - High
     - Form not built.
     - Bench drift at slow (dev).
     - As stated.
   * - Z5
     - Second form: the parked banks tie vcmo, the CMFB reference, to the summing nodes: pm_cmfb
       28.3 deg at tt, code 0, against 45 deg.
     - High
     - Form not built.
     - Bench stab at tt (dev).
     - As stated.
   * - Z6
     - A register loading all bits at one clk edge can take a mixed code when the pins change
       within about 0.1 ns of that edge (63 to 64 gave 127 for one period at slow).
     - Medium
     - No register is built; the model and the datasheet say that the code acts when it is
       written.
     - The review's window decks at slow (dev).
     - As stated.
   * - Z7
     - Bench stab rejected a top level in which a block reads clk, which it does not hold.
     - Low
     - No block reads clk in the circuit built; stab still fails on any latch output it does
       not hold, so a later reader must get a level there.
     - Reading benches/stab.py.
     - Unchanged.
   * - AA1
     - Third attempt (register and half-size dummy switches): clearing banks still gave a runt at
       every corner: 127 to 0 gave 2.99 ns at tt, 3.70 ns at slow and 3.12 ns at fast, each
       followed by a phase of about 30 ns. The summing-node common mode rose from 0.65 to 1.07 V
       within 1 ns of the load; the dummy's gate lagged its switch's by one inverter. With the
       top held on 100 Mohm alone, the dummies cancelled the charge to 0.5 mV (tt).
     - High
     - Attempt not built.
     - Bench trim_change at slow and the review's decks at tt and fast (dev).
     - As stated.
   * - AA2
     - Third attempt: 63 to 64 at slow settled in 2.20 us; the per-period error ran +10.4, -13.8,
       -4.3, -0.9 and +0.24%.
     - High
     - Attempt not built.
     - Bench trim_change at slow (dev).
     - As stated.
   * - AA3
     - Third attempt: 63 to 64 and 64 to 63 at slow met 80% by less than 2 points (81.7%,
       80.7%); a bank that joins at a decision, where outp is at its extreme, moves the most
       differential charge.
     - Medium
     - Attempt not built.
     - Bench trim_change and the review's 64 to 63 deck at slow (dev).
     - As stated.
   * - AA4
     - With a register between the pins and the arrays, bench stab would hold runr high and clk
       low, so the register keeps whatever the operating point gives: both of stab's codes
       became 127.
     - Medium
     - No register is built; stab drives the arrays' code pins directly.
     - The review's operating-point deck at slow.
     - Unchanged.
   * - AA5
     - Third attempt: the dummies of clear bits sit on the summing node as MOS capacitors, 1.7 pF
       a node at code 0: t_rec at slow rose from 5.31 to 8.36 ns and drift from 1.00 to 1.18%;
       f0 at slow fell 2.45%.
     - Medium
     - Attempt not built.
     - Benches drift and bracket at slow (dev).
     - As stated.
   * - AA6
     - Stepping the code 1.7 ns after clk rising with no register gave no runt: shortest phases
       81.1% at tt and 69.7% at slow.
     - Holds
     - Recorded as a way on (doc/design-notes.md, section 20).
     - The review's decks at tt and slow.
     - As stated.
   * - AB1
     - Fourth attempt (a register that sets at clk falling and clears at clk rising): in the
       netlist the rise flop is transparent for about three gates after clk falls, so clears
       came at clk falling (0.38 ns after it at tt), and the NOR pair computed t = rise and
       (fall or t), so sets came at clk rising.
     - High
     - Attempt not built.
     - The review's decks of pc_treg alone at tt, slow and fast.
     - As stated.
   * - AB2
     - Fourth attempt: a change that sets and clears bits passed through their intersection, a
       faster code, not their union: 64 to 63 stepped in a low phase gave 52.77 ns, 40.6% of
       the faster half period (tt).
     - High
     - Attempt not built.
     - The review's oscillator deck at tt.
     - As stated.
   * - AB3
     - Fourth attempt in bench trim_change at tt: 11.04 ns (0 to 127), 3.00 ns (127 to 0, 63 to
       64, 64 to 63), seven runt phases; 64 to 96, which only sets a bit, gave 99.8%.
     - High
     - Attempt not built.
     - Bench trim_change at tt (dev).
     - trim_change_phase 2.31%.
   * - AB4
     - With the intended timing made ideal (XSPICE logic, a review experiment): 127 to 0 cleared
       at clk rising gave 53.7%, 63 to 64 76.9%, 64 to 63 75.9%, and 0 to 127 settled in 2.52 us.
       A clear fails at either edge, and the kick itself has to be made smaller.
     - High
     - None built; recorded as the way on (doc/design-notes.md, section 20).
     - The review's runs at tt.
     - As stated.
   * - AB5
     - Bench trim_change steps the code only in the middle of a clk high phase. A step just after
       a clk rising edge, as the trim search makes it, fails: a second decision in that high
       phase, a runt on clk and q. Steps in a low phase and just before a rise are not run.
     - High
     - None built; listed on the pending list (trim_change_positions); datasheet sections 3
       and 4.6.
     - signoff/pending.
     - Open: fails just after a rise.
   * - AB6
     - The rest of the macro with the fourth attempt in place held: phase margins as before,
       250.35 uA at tt, trim steps 0.561 to 0.698%, start-up at tt as before, bracket at slow and
       fast within 0.3% of the schematic record.
     - Holds
     - None.
     - Benches stab (three corners), supply, steps, startup (tt) and bracket (slow, fast), dev.
     - As stated.
