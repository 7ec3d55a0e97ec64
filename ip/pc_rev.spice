* ----------------------------------------------------------------------------
* pc_rev.spice  current reversal switches and reset shorts
* ----------------------------------------------------------------------------
* Phase a (q = 1): src to sp, snk from sn, asrc to outp, asnk from outn.
* Phase b (q = 0): the same sources swapped. Each phase drive is a NAND that
* waits for the other phase's PMOS gate to be low before it lets go, so the
* incoming switches close before the outgoing ones open. The drives are
* twice the minimum size, since each gate node carries four switch gates.
.subckt pc_rev vdd vss q qb run src snk asrc asnk sp sn outp outn

* phase a drive, ga = nand(qb, bon)
xm1p  ga   qb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm2p  ga   bon  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm1n  ga   qb   n1  vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm2n  n1   bon  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm3p  gab  ga   vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
xm3n  gab  ga   vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xm4p  aon  gab  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm4n  aon  gab  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* phase b drive, gb = nand(q, aon)
xm5p  gb   q    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm6p  gb   aon  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm5n  gb   q    n2  vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm6n  n2   aon  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm7p  gbb  gb   vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
xm7n  gbb  gb   vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xm8p  bon  gbb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm8n  bon  gbb  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* reset drive
xm9p  runb run  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm9n  runb run  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* summing side, equal N and P widths so the gate feedthrough cancels
xs1n  src  ga   sp  vss sg13_lv_nmos w=1u l=0.5u ng=1
xs1p  src  gab  sp  vdd sg13_lv_pmos w=1u l=0.5u ng=1
xs2n  src  gb   sn  vss sg13_lv_nmos w=1u l=0.5u ng=1
xs2p  src  gbb  sn  vdd sg13_lv_pmos w=1u l=0.5u ng=1
xs3n  snk  ga   sn  vss sg13_lv_nmos w=1u l=0.5u ng=1
xs3p  snk  gab  sn  vdd sg13_lv_pmos w=1u l=0.5u ng=1
xs4n  snk  gb   sp  vss sg13_lv_nmos w=1u l=0.5u ng=1
xs4p  snk  gbb  sp  vdd sg13_lv_pmos w=1u l=0.5u ng=1

* output side
xo1n  asrc ga   outp vss sg13_lv_nmos w=1u l=0.5u ng=1
xo1p  asrc gab  outp vdd sg13_lv_pmos w=1u l=0.5u ng=1
xo2n  asrc gb   outn vss sg13_lv_nmos w=1u l=0.5u ng=1
xo2p  asrc gbb  outn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xo3n  asnk ga   outn vss sg13_lv_nmos w=1u l=0.5u ng=1
xo3p  asnk gab  outn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xo4n  asnk gb   outp vss sg13_lv_nmos w=1u l=0.5u ng=1
xo4p  asnk gbb  outp vdd sg13_lv_pmos w=1u l=0.5u ng=1

* reset shorts, on while run = 0
xr1n  sp   runb sn   vss sg13_lv_nmos w=2u l=0.5u ng=1
xr1p  sp   run  sn   vdd sg13_lv_pmos w=2u l=0.5u ng=1
xr2n  outp runb outn vss sg13_lv_nmos w=2u l=0.5u ng=1
xr2p  outp run  outn vdd sg13_lv_pmos w=2u l=0.5u ng=1

* switch gate wiring
xwa ga  vss cparasitic c=3f
xwb gb  vss cparasitic c=3f
.ends pc_rev
