* ----------------------------------------------------------------------------
* pc_latch.spice  decision latch, clock buffer and run sequencing
* ----------------------------------------------------------------------------
* r only acts while run and en are both high, and run low forces q = 1, so a
* clk high phase always ends on its own comparator decision and none starts
* in reset. ena holds the bias on until a high phase in progress has ended.
* The gates on the decision path (masked reset, NOR latch, first output
* stages) are twice the minimum: their delay is the supply-dependent part of
* the decision delay, which enters every half period twice.
.subckt pc_latch vdd vss en run s r q qb clk ena runr

* masked reset, rset = r and run and en
xm1p  rsetb r    vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2p  rsetb run  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3p  rsetb en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1n  rsetb r    n1   vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xm2n  n1    run  n2   vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xm3n  n2    en   vss  vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xm4p  rset  rsetb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm4n  rset  rsetb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* forced set, sset = s or not run
xm5p  sb    s    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm5n  sb    s    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6p  sset  sb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm7p  sset  run  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm6n  sset  sb   n3   vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm7n  n3    run  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* NOR latch, qi = nor(rset, qbi), qbi = nor(sset, qi)
xm8p  n4    rset vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm9p  qi    qbi  n4   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm8n  qi    rset vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm9n  qi    qbi  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm10p n5    sset vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm11p qbi   qi   n5   vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm10n qbi   sset vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm11n qbi   qi   vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* q and qb outputs, two stages each to keep the latch lightly loaded
xm12p qx    qi   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm12n qx    qi   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
xm13p q     qx   vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm13n q     qx   vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm14p qbx   qbi  vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm14n qbx   qbi  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
xm15p qb    qbx  vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm15n qb    qbx  vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* clk buffer for 100 fF, taper of about 4
xm16p clkx  qx   vdd  vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
xm16n clkx  qx   vss  vss sg13_lv_nmos w=2.0u l=0.13u ng=1
xm17p clk   clkx vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=8
xm17n clk   clkx vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4

* ena = en or qb
xm18p n6    en   vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm19p enax  qbi  n6   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm18n enax  en   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm19n enax  qbi  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20p ena   enax vdd  vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm20n ena   enax vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* runr = run or qb
xm21p n7    run  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm22p runrx qbi  n7   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm21n runrx run  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm22n runrx qbi  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm23p runr  runrx vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xm23n runr  runrx vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* output wiring
xwc clk  vss cparasitic c=10f
xwe ena  vss cparasitic c=20f
.ends pc_latch
