* ----------------------------------------------------------------------------
* pc_runit.spice  composite resistor unit, 20 kohm
* ----------------------------------------------------------------------------
* rppd and rhigh in series, 95.5:4.5 by resistance. The share leaves the unit
* a TC of about +60 ppm/K at res typ, which cancels the rise of frequency with
* temperature that the decision delay and the integrator lag leave in R_t*C.
.subckt pc_runit a b vss
* rppd body, 72.9 squares at 0.5 um: +170 ppm/K, heads -950 ppm/K
xrppd  a  mid vss rppd  w=0.5u l=36.46u b=0
* rhigh: -2300 ppm/K
xrhigh mid b  vss rhigh w=1.0u l=0.545u b=0
.ends pc_runit
