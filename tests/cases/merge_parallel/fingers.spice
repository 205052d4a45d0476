* a hand-written flat netlist in Magic's form: three fingers of one pmos (one with drain and source
* swapped), a finger of another width, two units of a MIM bank, a device already with m, and two
* capacitors between the same nets written in both orders
.subckt cell vdd vss a b
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=3.29 as=0.725 ps=5.29 w=5 l=0.35
X4 b a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 b a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X6 b vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
C0 a b 1e-15
C1 b a 2e-15
C2 a vss 3e-15
.ends cell
