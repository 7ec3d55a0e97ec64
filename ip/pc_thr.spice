* ----------------------------------------------------------------------------
* pc_thr.spice  comparator threshold string and tap selector
* ----------------------------------------------------------------------------
* ithr runs through a replica of a conducting reversal switch, then down the
* string onto the replica diode. The switch replica keeps the ithr mirror
* output at the Vds of isrc, which reaches sp through such a switch, so the
* threshold and ramp currents keep their ratio over supply. Each section
* between the taps is two whole units in parallel, 10 kohm, so
* tap_hi - tap_lo is one unit's drop at ithr.
.subckt pc_thr vdd vss ithr q qb vth vcmo vcmi

* vcmi to tap_hi
xra1 top    tap_hi vss pc_runit
xra2 top    tap_hi vss pc_runit

* tap_hi to vcmo
xrb1 tap_hi vcmo   vss pc_runit
xrb2 tap_hi vcmo   vss pc_runit

* vcmo to tap_lo
xrc1 vcmo   tap_lo vss pc_runit
xrc2 vcmo   tap_lo vss pc_runit

* replica diode, 0.52 V at 5 uA typical: 0.36 um puts vcmo mid-way in the
* OTA's output window at ss, -40 C without starving the NMOS cascode at ff, 125 C
xmd  tap_lo tap_lo vss vss sg13_lv_nmos w=0.36u l=0.70u ng=1

* vcmi is the string top, joined by a short silicide link
xrt  top    vcmi   vss rsil w=0.5u l=0.5u b=0

* reversal switch replica, on: same sizes as pc_rev's xs1n and xs1p
xmrn ithr vdd top vss sg13_lv_nmos w=1u l=0.5u ng=1
xmrp ithr vss top vdd sg13_lv_pmos w=1u l=0.5u ng=1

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
