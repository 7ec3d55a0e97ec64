* ----------------------------------------------------------------------------
* pc_thr.spice  comparator threshold string and tap selector
* ----------------------------------------------------------------------------
* ithr runs down the string onto the replica diode. Each section between the
* taps is two whole units in parallel, 10 kohm, so tap_hi - tap_lo is one
* unit's drop at ithr.
.subckt pc_thr vdd vss ithr q qb vth vcmo vcmi

* vcmi to tap_hi
xra1 ithr   tap_hi vss pc_runit
xra2 ithr   tap_hi vss pc_runit

* tap_hi to vcmo
xrb1 tap_hi vcmo   vss pc_runit
xrb2 tap_hi vcmo   vss pc_runit

* vcmo to tap_lo
xrc1 vcmo   tap_lo vss pc_runit
xrc2 vcmo   tap_lo vss pc_runit

* replica diode, 0.55 V at 5 uA typical
xmd  tap_lo tap_lo vss vss sg13_lv_nmos w=0.30u l=0.70u ng=1

* vcmi is the string top, joined by a short silicide link
xrt  ithr   vcmi   vss rsil w=0.5u l=0.5u b=0

* tap_hi select, on when q = 1
xmhn tap_hi q  vth vss sg13_lv_nmos w=1.0u l=0.5u ng=1
xmhp tap_hi qb vth vdd sg13_lv_pmos w=2.0u l=0.5u ng=1

* tap_lo select, on when q = 0
xmln tap_lo qb vth vss sg13_lv_nmos w=1.0u l=0.5u ng=1
xmlp tap_lo q  vth vdd sg13_lv_pmos w=2.0u l=0.5u ng=1

* decoupling, 1 pF each: vth's charge moves every tap and both
* common-mode references at each tap change, and the servo and CMFB
* would pass that kick to the summing nodes and outputs
xcdh tap_hi vss cap_cmim w=25.8u l=25.8u
xcdl tap_lo vss cap_cmim w=25.8u l=25.8u
xcdo vcmo   vss cap_cmim w=25.8u l=25.8u
xcdi vcmi   vss cap_cmim w=25.8u l=25.8u

* string wiring
xwh tap_hi vss cparasitic c=3f
xwl tap_lo vss cparasitic c=3f
xwv vth    vss cparasitic c=4f
.ends pc_thr
