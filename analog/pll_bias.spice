* Bias currents for the DAC, the V-to-I and the ring, from a beta multiplier and a falling share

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

* falling share, 150 uA at 27 C
* A gate voltage over an n+ diffusion resistor (positive temperature
* coefficient) gives a current that falls about 0.22 %/K. The core rises
* 0.29 %/K, and the ring itself runs about 0.2 %/K faster at a fixed
* starving current, so the output diode takes 1 part core to 15 parts of
* this share and every output falls about 0.2 %/K. The core biases the gate
* device, so this branch needs no start-up of its own.
Xc_src b pg vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xc_gate b a vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=32 m=32 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc_fol c b a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xc_res a vss vss sky130_fd_pr__res_generic_nd w=1 l=300
Xc_off b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* loop compensation
Xc_cap vss b vss vss sky130_fd_pr__nfet_01v8 w=20 l=10
* mirror into the output diode
Xc_d c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xc_o nd c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 mult=10 m=10 ad=4.64 as=4.64 pd=33.16 ps=33.16

* output diode, 160 uA, degenerated like the sinks
* The sinks copy it through a degenerated mirror, so their own flicker and
* thermal noise sit under the resistors' (about 0.25 V across each, which
* leaves the sinks in saturation at the fast hot crossing). The core's own
* share is 10 uA.
Xmo nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xmd nd nd sd vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=16 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrd sd vss vss sky130_fd_pr__res_high_po w=1.41 l=108 mult=16 m=16

* gate line filter, about 1.7 kHz
* The core's flicker noise reaches every output alike and is the largest
* share of the ring's frequency noise without it. A pole this low keeps the
* resistor's own noise under the loop's reach, which a pole near 100 kHz would not.
Xrf nd ndf vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
Xcf vss ndf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 mult=7 m=7

* filter bypass until the core has started
* dly rises about 3 us after the output diode has come up, and the switch
* shorts the filter resistor until then, so the outputs start with the core.
* Timing from nd rather than from en keeps the bypass on through a slow
* supply ramp, in which en is high long before the core can run.
Xid_p idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xid_n idle nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrdl en dly vss sky130_fd_pr__res_xhigh_po w=0.35 l=350
Xcdl vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=20
Xdl_rst dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdl_idle dly idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbp_p byp dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbp_n byp dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbb_p bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbb_n bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nd sits near 1.05 V, where a lone nmos switch hardly conducts. The pmos has
* its own well on nd, since a well on vdd raises its threshold too far at
* the slow cold crossing.
Xbyp_n nd byp ndf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbyp_p nd bypb ndf nd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output sinks: DAC 160 uA, V-to-I 10 uA, ring 20 uA
Xo_dac ibias_dac ndf s_dac vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=16 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_dac s_dac vss vss sky130_fd_pr__res_high_po w=1.41 l=108 mult=16 m=16
Xo_vi ibias_vi ndf s_vi vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_vi s_vi vss vss sky130_fd_pr__res_high_po w=1.41 l=108
Xo_ring ibias_ring ndf s_ring vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_ring s_ring vss vss sky130_fd_pr__res_high_po w=1.41 l=108 mult=2 m=2

.ends pll_bias
