* ----------------------------------------------------------------------------
* pc_sink.spice  sink mirror and summing-node common-mode servo
* ----------------------------------------------------------------------------
* The servo output svo is joined to the sink gate svg outside, in pc_top.
* isnk sets svo through a diode matched to the sinks, so the sinks copy
* the source current when the servo is balanced; the amplifier's output
* current, through rz, trims the gate from there.
.subckt pc_sink vdd vss en sp sn vcmi isnk iserv snk asnk svo svg

* enable inverter
xpen  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnen  enb  en   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* --- sink devices ------------------------------------------------------------
* same L as the PMOS sources, one finger size for diode and sinks
xnsnk  snk  svg  vss  vss  sg13_lv_nmos w=2u l=4u ng=2
xnasnk asnk svg  vss  vss  sg13_lv_nmos w=2u l=4u ng=2
xwg    svg  vss  cparasitic c=10f

* --- gate reference ----------------------------------------------------------
* pass switch: opens the isnk path while disabled; long L for its lower
* threshold, which leaves the isnk mirror output in saturation at slow
xnpass isnk en   dn   vss  sg13_lv_nmos w=2u l=1u ng=1
* diode matched to the sinks
xnd    dn   dn   vss  vss  sg13_lv_nmos w=2u l=4u ng=2
* amplifier current through rz lifts the gate above the diode level:
* it sets the servo's transconductance with the sink gm
xrz    svo  dn   vss  rhigh w=0.5u l=17u b=0

* --- common-mode sense -------------------------------------------------------
* two equal rhigh resistors, about 1.36 Mohm each (1.02 at bcs)
xrsp   sp   cm   vss  rhigh w=0.5u l=460u b=0
xrsn   sn   cm   vss  rhigh w=0.5u l=460u b=0

* --- servo amplifier ---------------------------------------------------------
* tail mirror from iserv, 2 uA
xnsd   iserv iserv vss vss  sg13_lv_nmos w=4u l=2u ng=1
xnt    tail iserv vss  vss  sg13_lv_nmos w=4u l=2u ng=1
* input pair, short L: its Vgs keeps the tail node low
xm1    d1   cm   tail vss  sg13_lv_nmos w=1u l=0.5u ng=1
xm2    svo  vcmi tail vss  sg13_lv_nmos w=1u l=0.5u ng=1
* load mirror
xp1    d1   d1   vdd  vdd  sg13_lv_pmos w=2u l=2u ng=1
xp2    svo  d1   vdd  vdd  sg13_lv_pmos w=2u l=2u ng=1
xwo    svo  vss  cparasitic c=10f

* --- power-down --------------------------------------------------------------
xpoff  d1   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnoff1 svo  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff2 svg  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff3 iserv enb vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pc_sink
