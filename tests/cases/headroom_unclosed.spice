* a subcircuit left open
.subckt open a b
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
