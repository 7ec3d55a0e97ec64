* ----------------------------------------------------------------------------
* pc_cap.spice  integrating capacitor with 7-bit binary trim
* ----------------------------------------------------------------------------
.subckt pc_cap top bot vdd vss t0 t1 t2 t3 t4 t5 t6

* fixed part, 4.15 pF: f(0) stays above 4 MHz at slow with 3% for mismatch
xc0 top bot cap_cmim w=52.6u  l=52.6u

* bit 0: one unit, switch sized for R_on*C at or below 0.2 ns at slow
xi0  t0  tb0 vdd vss pc_cap_inverter
xb0  n0  bot pc_cap_units1
xt0  top tb0 n0  vdd sg13_lv_pmos w=4u   l=0.5u ng=1
xs0n n0  tb0 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs0p n0  t0  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 1
xi1  t1  tb1 vdd vss pc_cap_inverter
xb1  n1  bot pc_cap_units2
xt1  top tb1 n1  vdd sg13_lv_pmos w=8u   l=0.5u ng=2
xs1n n1  tb1 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs1p n1  t1  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 2
xi2  t2  tb2 vdd vss pc_cap_inverter
xb2  n2  bot pc_cap_units4
xt2  top tb2 n2  vdd sg13_lv_pmos w=16u  l=0.5u ng=4
xs2n n2  tb2 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs2p n2  t2  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 3
xi3  t3  tb3 vdd vss pc_cap_inverter
xb3  n3  bot pc_cap_units8
xt3  top tb3 n3  vdd sg13_lv_pmos w=32u  l=0.5u ng=8
xs3n n3  tb3 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs3p n3  t3  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 4
xi4  t4  tb4 vdd vss pc_cap_inverter
xb4  n4  bot pc_cap_units16
xt4  top tb4 n4  vdd sg13_lv_pmos w=64u  l=0.5u ng=16
xs4n n4  tb4 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs4p n4  t4  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 5
xi5  t5  tb5 vdd vss pc_cap_inverter
xb5  n5  bot pc_cap_units32
xt5  top tb5 n5  vdd sg13_lv_pmos w=128u l=0.5u ng=32
xs5n n5  tb5 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs5p n5  t5  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* bit 6
xi6  t6  tb6 vdd vss pc_cap_inverter
xb6  n6  bot pc_cap_units64
xt6  top tb6 n6  vdd sg13_lv_pmos w=256u l=0.5u ng=64
xs6n n6  tb6 bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xs6p n6  t6  bot vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* array wiring
xwt top vss cparasitic c=40f
xw5 n5  vss cparasitic c=10f
xw6 n6  vss cparasitic c=20f
.ends pc_cap

* ----------------------------------------------------------------------------
* bit helpers
* ----------------------------------------------------------------------------
* code inverter, static
.subckt pc_cap_inverter in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends pc_cap_inverter

* unit capacitor, 28 fF
.subckt pc_cap_units1 plus minus
xc plus minus cap_cmim w=4.32u l=4.32u
.ends pc_cap_units1

* banks of 2^i units, every unit its own instance
.subckt pc_cap_units2 plus minus
xa plus minus cap_cmim w=4.32u l=4.32u
xb plus minus cap_cmim w=4.32u l=4.32u
.ends pc_cap_units2

.subckt pc_cap_units4 plus minus
xa plus minus pc_cap_units2
xb plus minus pc_cap_units2
.ends pc_cap_units4

.subckt pc_cap_units8 plus minus
xa plus minus pc_cap_units4
xb plus minus pc_cap_units4
.ends pc_cap_units8

.subckt pc_cap_units16 plus minus
xa plus minus pc_cap_units8
xb plus minus pc_cap_units8
.ends pc_cap_units16

.subckt pc_cap_units32 plus minus
xa plus minus pc_cap_units16
xb plus minus pc_cap_units16
.ends pc_cap_units32

.subckt pc_cap_units64 plus minus
xa plus minus pc_cap_units32
xb plus minus pc_cap_units32
.ends pc_cap_units64
