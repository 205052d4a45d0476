* Bang-bang phase detector: TSPC sampler and static retiming flop

.subckt pll_bpd vdd vss ref_clk div_in early

* input buffers, equal pin loads
* The nmos times the rising edge and gets the gate area for matching. The
* pmos is cut to hold the pin load where it was.
Xr1p ckb ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr1n ckb ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xd1p db div_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd1n db div_in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* clock driver
Xr2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data driver
* Sized 15% below the clock driver. The later data edge cancels the sampler's
* own negative setup time, which leaves the decision point within 1.8 ps of
* zero at tt, ss_hot, ff_cold and both crossings.
Xd2p d db vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xd2n d db vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.246 as=0.246 pd=2.28 ps=2.28

* dummy gates on d, trimmed with Xs1nd's gate
Xdmp vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xdmn vss d vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* sampler, stage 1
* Long pull-down for matching. With the dummies it sets the race of x against
* y, and its length centres the decision point over corners.
Xs1pc x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1pd x d x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1nd x d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampler, stage 2
Xs2pc y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs2nx y x y1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs2nc y1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sampler, stage 3, qs = !div_in
* small devices: light load on y
Xs3py qs y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xs3ny qs y q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs3nc q1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* retiming clocks
Xc1p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xc2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* retiming master, open while ref_clk is high
* A near-even decision leaves qs between the rails, because the sampler has no
* feedback. The master's loop closes on the falling edge and regenerates it.
Xmtn ma ckp qs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmtp ma ckn qs vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xm1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm1n mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2x Lmin: keeper
Xm2p mc mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xm2n mc mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmkn ma ckn mc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmkp ma ckp mc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* retiming slave, open while ref_clk is low
Xsltn sa ckn mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsltp sa ckp mb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsl1p sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsl1n sb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2x Lmin: keeper
Xsl2p sc sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsl2n sc sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslkn sa ckp sc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xslkp sa ckn sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
Xop early sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon early sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
Cw_ck ck vss 2f
Cw_d d vss 2f

.ends pll_bpd
