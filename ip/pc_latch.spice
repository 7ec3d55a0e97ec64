* ----------------------------------------------------------------------------
* pc_latch.spice  decision latch, clock buffer and run sequencing
* ----------------------------------------------------------------------------
* sb and rb come low-active from the comparator, rb = not sb. rb only acts
* while run and en are both high, and run low forces q = 1, so a clk high
* phase always ends on its own comparator decision and none starts in
* reset. ena holds the bias on until a high phase in progress has ended.
* q and qb are the NOR latch's own nodes: each decision is one gate from the
* comparator's output inverter to the latch and one more to the reversal
* switches, since the supply moves every gate delay on that path.
.subckt pc_latch vdd vss en run sb rb q qb qs qbs clk ena runr

* run inverted, for the forced set
xm1p  runb  run  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm1n  runb  run  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* guard: qd follows q about 2 to 13 ns late. Each input acts only once q has
* stood for that long, so a kick of the threshold switch that the comparator
* answers right after a decision cannot undo it.
xm2p  qdx   q    vdd  vdd sg13_lv_pmos w=0.3u l=4u   ng=1
xm2n  qdx   q    vss  vss sg13_lv_nmos w=0.3u l=4u   ng=1
xcd   qdx   vss  cap_cmim w=4u l=4u
xm3p  qd    qdx  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm3n  qd    qdx  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* reset gate, gater = nand(run, en, qd)
xm4p  gater run  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm5p  gater en   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm6p  gater qd   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm4n  gater run  n1   vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xm5n  n1    en   n2   vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xm6n  n2    qd   vss  vss sg13_lv_nmos w=0.9u l=0.13u ng=1

* reset, rset = nor(rb, gater); set, sset = nor(sb, qd). The gate inputs sit
* at the rail end of each PMOS stack, where they have settled long before
* a decision.
xm7p  n3    gater vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm8p  rset  rb   n3   vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm7n  rset  gater vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8n  rset  rb   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm9p  n4    qd   vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm10p sset  sb   n4   vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm9n  sset  qd   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm10n sset  sb   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* NOR latch, q = nor(rset, qb), qb = nor(sset, q, runb); the falling edges
* carry the decisions, so the set and reset pull-downs are the wide devices
xm11p n5    rset vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=1
xm12p q     qb   n5   vdd sg13_lv_pmos w=3u   l=0.13u ng=1
xm11n q     rset vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm12n q     qb   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm13p n6    runb vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm14p n7    sset n6   vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm15p qb    q    n7   vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm13n qb    runb vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm14n qb    sset vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm15n qb    q    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* threshold switch drives from q alone, one inverter apart: the latch's own
* q and qb change a gate delay apart, and the switch gates kicked vth by
* 0.1 V in that gap
xm16p qbs   q    vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm16n qbs   q    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm17p qs    qbs  vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm17n qs    qbs  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* clk = not q, for 100 fF, taper of about 4 from a small first stage
xm18p ck1   q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm18n ck1   q    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm19p ck2   ck1  vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2
xm19n ck2   ck1  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm20p clk   ck2  vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=8
xm20n clk   ck2  vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4

* ena = en or qb
xm21p n8    en   vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm22p enax  qb   n8   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm21n enax  en   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm22n enax  qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm23p ena   enax vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm23n ena   enax vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* runr = run or qb
xm24p n9    run  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm25p runrx qb   n9   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm24n runrx run  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm25n runrx qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm26p runr  runrx vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm26n runr  runrx vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* output wiring
xwc clk  vss cparasitic c=10f
xwe ena  vss cparasitic c=20f
.ends pc_latch
