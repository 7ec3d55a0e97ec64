* ----------------------------------------------------------------------------
* pc_top.spice  pintail-clock oscillator macro, block wiring
* ----------------------------------------------------------------------------
* The leaf blocks are listed as cells in signoff/pintail.toml; this level is
* included by the benches. Loop break pairs (vo/vg, cmo/cmi, svo/svg) are
* joined here so that the stability bench can open each loop outside the cells.
.subckt pc_top vdd vss en vref t0 t1 t2 t3 t4 t5 t6 clk

* bias, V-to-I and release
xvi    vdd vss ena vref vi_gate vi_gate isrc iasrc ithr iota icmp isnk iserv run igm pc_vi

* sink and input common-mode servo
xsink  vdd vss ena sp sn vcmi isnk iserv snk asnk servo servo pc_sink

* integrator
xota   vdd vss ena sp sn outp outn vcmo cmfb cmfb iota igm pc_ota
xcapa  sp outn vdd vss t0 t1 t2 t3 t4 t5 t6 pc_cap
xcapb  sn outp vdd vss t0 t1 t2 t3 t4 t5 t6 pc_cap

* reversal, threshold and decision
xrev   vdd vss q qb runr isrc snk iasrc asnk sp sn outp outn pc_rev
xthr   vdd vss ithr qs qbs vth vcmo vcmi pc_thr
xcmp   vdd vss ena outp vth icmp up dn pc_cmp
* Dummy comparator on outn, powered down, so that both outputs see one input load.
xcmpd  vdd vss vss outn vth icmpd upd dnd pc_cmp
xlatch vdd vss en run dn up q qb qs qbs clk ena runr pc_latch

* wire loads between blocks
xwsp    sp    vss cparasitic c=8f
xwsn    sn    vss cparasitic c=8f
xwoutp  outp  vss cparasitic c=10f
xwoutn  outn  vss cparasitic c=10f
xwvth   vth   vss cparasitic c=4f
xwq     q     vss cparasitic c=6f
xwqb    qb    vss cparasitic c=6f
xwqs    qs    vss cparasitic c=4f
xwqbs   qbs   vss cparasitic c=4f
xwup    up    vss cparasitic c=3f
xwdn    dn    vss cparasitic c=3f
xwisrc  isrc  vss cparasitic c=5f
xwiasrc iasrc vss cparasitic c=5f
xwigm   igm   vss cparasitic c=5f
xwsnk   snk   vss cparasitic c=5f
xwasnk  asnk  vss cparasitic c=5f
xwvcmo  vcmo  vss cparasitic c=4f
xwvcmi  vcmi  vss cparasitic c=4f
xwena   ena   vss cparasitic c=8f
xwrunr  runr  vss cparasitic c=4f
.ends pc_top
