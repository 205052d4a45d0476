* Clock output buffer: ring tap to the 200 fF clock tree

.subckt pll_obuf vdd vss in out

* Every stage has a pmos/nmos ratio of 2.5, which moves a 50% input by under
* 0.3% from tt to ff_cold and takes about 0.6% off at ss_hot.
* Odd and even stages skew the duty in opposite directions, so changing the
* ratio of one stage alone moves the output duty by 0.5 to 0.8% per 0.1.
* The first stage is larger than a plain taper would give, because its
* mismatch on the ring tap's edges otherwise rivals the tap's own.

* stage 1, about 6 fF on the ring tap
X1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
X1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* stage 2, taper 2.1
X2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
X2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* stage 3, taper 1.5
X3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 nf=2 ad=1.38 as=2.76 pd=10.08 ps=20.16
X3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=2 ad=0.55 as=1.1 pd=4.38 ps=8.76

* stage 4, drives the tree
X4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=28.5 l=0.15 nf=8 ad=4.13 as=5.17 pd=30.82 ps=38.53
X4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.15 nf=4 ad=1.65 as=2.48 pd=12.56 ps=18.84

* wire estimate
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1.5f
Cw_n3 n3 vss 2f
Cw_out out vss 5f

.ends pll_obuf
