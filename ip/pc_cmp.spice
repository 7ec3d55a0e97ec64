* ----------------------------------------------------------------------------
* pc_cmp.spice  continuous-time comparator with small hysteresis
* ----------------------------------------------------------------------------
.subckt pc_cmp vdd vss en inp inn icmp up dn

* bias diode for icmp and enable
xmb   icmp icmp vss  vss sg13_lv_nmos w=4u  l=1u ng=1
xme1  enb  en   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xme2  enb  en   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmoff icmp enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamplifier, 15 uA, rppd loads for a gain that holds over temperature
xmt1  tail1 icmp vss vss sg13_lv_nmos w=12u l=1u ng=3
xm1   p1   inp  tail1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2   p2   inn  tail1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xr1   vdd  p1   vss  rppd w=0.5u l=70u b=0
xr2   vdd  p2   vss  rppd w=0.5u l=70u b=0

* hysteretic stage, 40 uA, diode and cross-coupled PMOS loads: twice the
* first cut's current, so that x swings through the output inverter sooner
xmt2  tail2 icmp vss vss sg13_lv_nmos w=32u l=1u ng=8
xm3   a    p1   tail2 vss sg13_lv_nmos w=4u l=0.25u ng=2
xm4   b    p2   tail2 vss sg13_lv_nmos w=4u l=0.25u ng=2
xm5   a    a    vdd  vdd sg13_lv_pmos w=2u   l=0.25u ng=1
xm6   b    b    vdd  vdd sg13_lv_pmos w=2u   l=0.25u ng=1
xm7   a    b    vdd  vdd sg13_lv_pmos w=2u   l=0.25u ng=1
xm8   b    a    vdd  vdd sg13_lv_pmos w=2u   l=0.25u ng=1

* output stage at the full diode current: a quarter-current stage slewed x
* slowly into the first inverter, whose trip point moves with supply
xm9   y    a    vdd  vdd sg13_lv_pmos w=2u l=0.25u ng=1
xm10  x    b    vdd  vdd sg13_lv_pmos w=2u l=0.25u ng=1
xm11  y    y    vss  vss sg13_lv_nmos w=1u l=0.25u ng=1
xm12  x    y    vss  vss sg13_lv_nmos w=1u l=0.25u ng=1
xmx   x    enb  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* low-active outputs from the one slewing node: up low while inp is above
* inn, dn its inverse, so the latch is never asked both ways at once;
* powered down, x is low, which asks the latch for q = 1
xm13p up   x    vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm13n up   x    vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
xm14p dn   up   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm14n dn   up   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pc_cmp
