* Beta-multiplier bias current for the DAC, the V-to-I and the ring

.subckt pll_bias vdd vss en ibias_dac ibias_vi ibias_ring

* enable inverter
Xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos mirror, 40 uA a side
* 2 um length: supply rejection
Xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 mult=4 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 mult=4 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* nmos pair, K = 4
* unit 8/4 carries 10 uA: same device as every output
Xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=16 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration, about 2.36 kohm
Xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=8.1

* wire estimate
Cw_ng ng vss 5f
Cw_pg pg vss 5f

* start-up
* The detector is a copy of the output unit, so the injection stops at a fixed
* share of the core current at every corner rather than at a threshold voltage.
* The injection pulls pg to vss instead of feeding ng from pg: a pmos and an
* nmos diode in series do not fit under 1.71 V at the slow cold crossing.
Xst_pu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_det st ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xst_off st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xst_inj pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable clamps
Xoff_p pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xoff_n ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output sinks
* 4 um length: output resistance seen by the receiving mirrors
Xo_dac ibias_dac ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo_vi ibias_vi ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo_ring ibias_ring ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pll_bias
