* a netlist with a continuation line, which the merge does not read
.subckt cell a b
X0 a b vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends cell
