* ----------------------------------------------------------------------------
* pc_vi.spice  V-to-I reference, bias mirror outputs and run detector
* ----------------------------------------------------------------------------
* I = vref / R_vi, R_vi three pc_runit (60 kohm), so I is 5 uA at 0.30 V.
* Every PMOS current copy is built from the same finger, w=3.2u l=4u, which
* carries 1 uA: an output of n uA is n fingers of that device.
* vo (OTA output) and vg (follower gate) are joined outside, in pc_top.
.subckt pc_vi vdd vss en vref vo vg isrc iasrc ithr iota icmp isnk iserv run igm

* enable inverter
xpen  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnen  enb  en   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* --- V-to-I core ------------------------------------------------------------
* follower, wide and long for a low Vgs: vg stays under the OTA output ceiling
xnf   vp   vg   vs   vss  sg13_lv_nmos w=40u l=2u ng=8
* R_vi
xr1   vs   r1   vss  pc_runit
xr2   r1   r2   vss  pc_runit
xr3   r2   vss  vss  pc_runit
xws   vs   vss  cparasitic c=10f
* diode of the bias mirror, 5 fingers
xpd   vp   vp   vdd  vdd  sg13_lv_pmos w=16u l=4u ng=5
xwp   vp   vss  cparasitic c=20f

* --- error amplifier ---------------------------------------------------------
* tail, 2 fingers: 2 uA from the mirror itself
xpt   tail vp   vdd  vdd  sg13_lv_pmos w=6.4u l=4u ng=2
* input pair, bulk at vdd: the body effect lifts the output ceiling
xpa   na   vref tail vdd  sg13_lv_pmos w=4u   l=2u ng=1
xpb   vo   vs   tail vdd  sg13_lv_pmos w=4u   l=2u ng=1
* load mirror, long L: low gds, and Vgs near the vo level for a small
* systematic offset
xna   na   na   vss  vss  sg13_lv_nmos w=0.5u l=8u ng=1
xnb   vo   na   vss  vss  sg13_lv_nmos w=0.5u l=8u ng=1
xwo   vo   vss  cparasitic c=10f

* --- mirror outputs ----------------------------------------------------------
* long L, one finger size, for matching and output resistance
xpsrc  isrc  vp vdd vdd sg13_lv_pmos w=16u  l=4u ng=5
xpasrc iasrc vp vdd vdd sg13_lv_pmos w=16u  l=4u ng=5
xpthr  ithr  vp vdd vdd sg13_lv_pmos w=16u  l=4u ng=5
xpota  iota  vp vdd vdd sg13_lv_pmos w=16u  l=4u ng=5
xpsnk  isnk  vp vdd vdd sg13_lv_pmos w=16u  l=4u ng=5
xpserv iserv vp vdd vdd sg13_lv_pmos w=6.4u l=4u ng=2

* --- constant-gm cell --------------------------------------------------------
* beta multiplier in weak inversion: I = n*kT/q*ln(5)/R, gm = I/(n*kT/q)
xpc1  vpc  vpc  vdd  vdd  sg13_lv_pmos w=9.6u l=4u ng=3
xpc2  ncc  vpc  vdd  vdd  sg13_lv_pmos w=9.6u l=4u ng=3
xnc1  nc   nc   vss  vss  sg13_lv_nmos w=4u   l=1u ng=1
* five times the unit of xnc1
xnc2  nd2  nc   rc   vss  sg13_lv_nmos w=20u  l=1u ng=5
xrc1  rc   rc1  vss  pc_runit
xrc2  rc1  vss  vss  pc_runit
* Cascodes hold xnc2's drain near nc instead of at vdd - Vsg: without them the
* cell current moved 10% over 1.08 to 1.32 V. xncc1 is the weaker device, so
* nd2 sits above nc and xnc2 stays saturated at 125 C.
xncc1 ncc  ncc  nc   vss  sg13_lv_nmos w=1u   l=8u ng=1
xncc2 vpc  ncc  nd2  vss  sg13_lv_nmos w=4u   l=4u ng=1
* outputs, ten fingers each against three in a branch: comparator and OTA
xpcmp icmp vpc  vdd  vdd  sg13_lv_pmos w=32u  l=4u ng=10
xpgm  igm  vpc  vdd  vdd  sg13_lv_pmos w=32u  l=4u ng=10

* --- start-up ----------------------------------------------------------------
* While ks is low, current is pushed into vo and into ncc. Once both mirrors
* conduct, the sense stack pulls ks to vdd, which ends the injection; in
* steady state neither branch carries current.
xps1  ks1  vp   vdd  vdd  sg13_lv_pmos w=3.2u l=4u ng=1
xps2  ks   vpc  ks1  vdd  sg13_lv_pmos w=3.2u l=4u ng=1
xnks  ks   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xcks  ks   vss  cap_cmim w=5u l=5u
xpi0  inj  enb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
xpi1  vo   ks   inj  vdd  sg13_lv_pmos w=0.5u l=2u ng=1
xpi2  ncc  ks   inj  vdd  sg13_lv_pmos w=0.5u l=2u ng=1

* --- power-down --------------------------------------------------------------
xpoff1 vp   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xpoff2 vpc  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnoff1 vo   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff2 vg   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff3 na   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff4 nc   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnoff5 ncc  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- run detector ------------------------------------------------------------
* A half-finger copy, 0.5 uA, into 42 units gives vdet = vref at 71% of I.
xpdet vdet vp   vdd  vdd  sg13_lv_pmos w=1.6u l=4u ng=1
xrd1  vdet d1   vss  pc_runit
xrd2  d1   d2   vss  pc_runit
xrd3  d2   d3   vss  pc_runit
xrd4  d3   d4   vss  pc_runit
xrd5  d4   d5   vss  pc_runit
xrd6  d5   d6   vss  pc_runit
xrd7  d6   d7   vss  pc_runit
xrd8  d7   d8   vss  pc_runit
xrd9  d8   d9   vss  pc_runit
xrd10 d9   d10  vss  pc_runit
xrd11 d10  d11  vss  pc_runit
xrd12 d11  d12  vss  pc_runit
xrd13 d12  d13  vss  pc_runit
xrd14 d13  d14  vss  pc_runit
xrd15 d14  d15  vss  pc_runit
xrd16 d15  d16  vss  pc_runit
xrd17 d16  d17  vss  pc_runit
xrd18 d17  d18  vss  pc_runit
xrd19 d18  d19  vss  pc_runit
xrd20 d19  d20  vss  pc_runit
xrd21 d20  d21  vss  pc_runit
xrd22 d21  d22  vss  pc_runit
xrd23 d22  d23  vss  pc_runit
xrd24 d23  d24  vss  pc_runit
xrd25 d24  d25  vss  pc_runit
xrd26 d25  d26  vss  pc_runit
xrd27 d26  d27  vss  pc_runit
xrd28 d27  d28  vss  pc_runit
xrd29 d28  d29  vss  pc_runit
xrd30 d29  d30  vss  pc_runit
xrd31 d30  d31  vss  pc_runit
xrd32 d31  d32  vss  pc_runit
xrd33 d32  d33  vss  pc_runit
xrd34 d33  d34  vss  pc_runit
xrd35 d34  d35  vss  pc_runit
xrd36 d35  d36  vss  pc_runit
xrd37 d36  d37  vss  pc_runit
xrd38 d37  d38  vss  pc_runit
xrd39 d38  d39  vss  pc_runit
xrd40 d39  d40  vss  pc_runit
xrd41 d40  d41  vss  pc_runit
xrd42 d41  vss  vss  pc_runit
* current comparator: qo rises once vdet > vref
xpqt  qt   vp   vdd  vdd  sg13_lv_pmos w=1.6u l=4u ng=1
xpq1  qo   vref qt   vdd  sg13_lv_pmos w=1u   l=1u ng=1
xpq2  qa   vdet qt   vdd  sg13_lv_pmos w=1u   l=1u ng=1
xnqa  qa   qa   vss  vss  sg13_lv_nmos w=0.5u l=2u ng=1
xnqb  qo   qa   vss  vss  sg13_lv_nmos w=0.5u l=2u ng=1
* not ready while disabled; the tail is off then, so no path
xnqo  qo   enb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* buffer: wait is high until the current is up
xpb1  qb   qo   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
xnb1  qb   qo   vss  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
xpb2  rdy  qb   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnb2  rdy  qb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb3  wait rdy  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnb3  wait rdy  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* delay: about 0.1 uA charges the timing capacitor
xpdc  dc   vp   vdd  vdd  sg13_lv_pmos w=0.5u l=8u ng=1
xpds  vt   wait dc   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xnds  vt   wait vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xct   vt   vss  cap_cmim w=18u l=18u
* Schmitt trigger, inverting
xps1s sa   vt   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xps2s st   vt   sa   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xns1s st   vt   sb   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xns2s sb   vt   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xps3s sa   st   vss  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xns3s sb   st   vdd  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* run = en and vt high
xpr1  rn   enb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpr2  run  st   rn   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xnr1  run  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xnr2  run  st   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends pc_vi
