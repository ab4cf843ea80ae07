.subckt core vdd vss ramp_i ramp_r cmp_i cmp_r vth_hi_r diff trim2 trim1 trim0 ibias_i ibias_r

* comparator pair, both against the common vth_lo
xci vdd vss ramp_i vth_hi_i vth_lo cmp_i ibias_i comparator
xcr vdd vss ramp_r vth_hi_r vth_lo cmp_r ibias_r comparator

xtg vdd vss vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0 tripgen

* integrating capacitors, four 24 um units each
* 3.46 pF of mim plus about 0.2 pF of comparator, switch and wire on the ramp node
xcia ramp_i vss cap_cmim w=24u l=24u
xcib ramp_i vss cap_cmim w=24u l=24u
xcic ramp_i vss cap_cmim w=24u l=24u
xcid ramp_i vss cap_cmim w=24u l=24u
xcra ramp_r vss cap_cmim w=24u l=24u
xcrb ramp_r vss cap_cmim w=24u l=24u
xcrc ramp_r vss cap_cmim w=24u l=24u
xcrd ramp_r vss cap_cmim w=24u l=24u

.ends core
