* ----------------------------------------------------------------------------
* pc_runit.spice  composite resistor unit, 20 kohm, flat TC
* ----------------------------------------------------------------------------
* rppd and rhigh in series, 93:7 by resistance. The share was chosen by
* design/resistor_share.py over res typ, wcs and bcs (see design notes).
.subckt pc_runit a b vss
* rppd body, 35.5 squares at 0.5 um: +170 ppm/K, heads -950 ppm/K
xrppd  a  mid vss rppd  w=0.5u l=35.5u b=0
* rhigh trim of the first-order TC: -2300 ppm/K
xrhigh mid b  vss rhigh w=1.0u l=0.91u b=0
* joining wire, about 40 um of Metal1
xcw mid vss cparasitic c=4f
.ends pc_runit
