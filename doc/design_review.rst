..
   ---------------------------------------------------------------------------
   design_review.rst  second review of the plan: cases and their cover
   ---------------------------------------------------------------------------

Second design review
====================

The cases below came from a second reading of the plan against the specification. They were
found by reading and arithmetic; each was then run as the shortest simulation that shows it. The
first review's findings (R1 to R10) and their runs are in ``docs/review.md``.

1. Release before the common-mode loops settle
----------------------------------------------

The table gives the case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With en low nothing defined the summing nodes and outputs. From outp and outn at vdd and
       sp and sn at vss, the CMFB drives the outputs down and the caps push sp and sn below vss;
       only the 5 uA source lifts them back, estimated at 2.9 us. A release on reference current alone
       (at about 70% after 1 us) would start the oscillator with the OTA input pair and the
       servo's sink off, and the first half periods would be tens of ns.
     - High: garbage clk edges after every enable, which the first-edge row alone does not see.
     - run is released by a timer in pc_vi that starts only once the reference current is above
       about 70%, and holds for about 3 us more (run 4.07 us after en at tt, 5.04 us at slow,
       3.36 us at fast, CI run). With en
       low, pc_ota now pulls its inputs and outputs to vss, so start-up begins from one state.
     - Bench startup, run "rails": the operating point is found with outp and outn held at vdd
       and sp and sn at vss, then en rises. Rows startup_rails (first edge within 10 us),
       startup_runts (no clk phase under 40% of a half period) and startup_early_edges (no edge
       before run) of signoff/pintail.toml. CI run: first edge from rail states 4.13, 5.04 and
       3.39 us after en at tt, slow and fast, no runt pulse and no early edge; met.
