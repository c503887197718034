* stands for the core that bench::core writes, with the drawn core's wire loads
.subckt core vdd vss inp inn
* WIRE LOADS
cw1 lpp vss 1.2f
cw2 lpn vss 1.3f
.ends core
