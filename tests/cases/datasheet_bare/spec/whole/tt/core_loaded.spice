* stands for a core written without wire loads
.subckt core vdd vss inp inn
.ends core
