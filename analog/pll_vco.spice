* Current-starved three-stage ring with V-to-I and a 5-bit capacitor bank

.subckt pll_vco vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out

* bias inputs
* lvt diodes keep both pins above vdd - 1 V; long channels for flicker
XMpr ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMpv ibias_vi ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* fixed share of the starving current, 470 uA
* Unit nmos mirror at 8 um: the diode carries the whole share, so its noise
* is not multiplied into the ring. Wide pmos and nmos keep XMpf in saturation
* at the fast hot crossing.
XMpf nfix ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=40 ad=55.68 as=58.46 pd=395.6 ps=415.38
XMnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=192 l=8 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XMnf2 vbp nfix vss vss sky130_fd_pr__nfet_01v8 w=192 l=8 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54

* V-to-I reference, 40 uA into 22.5 kohm
* vref and the filter's R0 are the same resistor type fed from the same
* bias, so vctrl - vref scales with the sheet resistance and the V-to-I
* gain does not.
XMpvr vref ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
Xrref vref vss vss sky130_fd_pr__res_high_po w=2.82 l=194
* vref filter, about 400 kHz with Rref
* vref is a reference and not part of the tuning path, so its mirror's white
* noise can be filtered without slowing the loop.
Xcref vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 mult=6 m=6

* tails, 600 uA each
XMpvt ntail ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=4 nf=96 ad=139.2 as=142.1 pd=987.84 ps=1008.4
* 4 um at the old current density: same headroom, far less flicker
XMnt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=384 l=4 nf=40 ad=55.68 as=58.46 pd=395.6 ps=415.38
XMnt1 s1 ntail vss vss sky130_fd_pr__nfet_01v8 w=384 l=4 nf=40 ad=55.68 as=58.46 pd=395.6 ps=415.38
XMnt2 s2 ntail vss vss sky130_fd_pr__nfet_01v8 w=384 l=4 nf=40 ad=55.68 as=58.46 pd=395.6 ps=415.38

* degenerated pair
* lvt: tail headroom at ff_cold, code 0
* Short channels keep the gate load on vctrl near 0.1 pF, which sets the
* filter's second pole, at three times the first cut's current.
XMi1 vbp vctrl s1 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XMi2 vdd vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* degeneration, 400 ohm
Xrs s1 s2 vss sky130_fd_pr__res_high_po w=8.46 l=9.6

* starving bias, about 1050 uA in XMpd and 1620 uA in XMnd at mid-code
* These diodes' noise reaches the ring unfiltered. The V-to-I runs at three
* times its first current, so its white noise is a third of that relative to
* the ring current. The diodes are longer than the ring's starving devices and
* sized for the same gate voltages at tt: the pmos at 0.5 um has the higher
* gm/Id, which scales the V-to-I's noise on vbp down, and the nmos at 1 um has
* seven times the area of a 0.3 um diode for the same flicker.
XMpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
XMpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=0.5 nf=45 ad=63.8 as=66.7 pd=452.8 ps=473.4
XMnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=164 l=1 nf=16 ad=23.78 as=26.75 pd=168.64 ps=189.72
* decoupling
Xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* band decode, en high connects a capacitor
XMbd4n en4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd4p en4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbe4n enb4 en4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbe4p enb4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbd3n en3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd3p en3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbe3n enb3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbe3p enb3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbd2n en2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd2p en2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbe2n enb2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbe2p enb2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbd1n en1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd1p en1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbe1n enb1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbe1p enb1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbd0n en0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd0p en0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbe0n enb0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbe0p enb0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 1
* starving devices at lvt's 0.35 um minimum and 2x Lmin: flicker
XMps1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
XMpw1 p1 p3 a1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMnw1 p1 p3 b1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMns1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* bank 1
* The switch grounds the bottom plate. While it is open, the small gate
* ties the plate to the ring node, so the plate never swings below vss
* and the switch stays off. A series switch instead adds loss that lets
* the ring collapse into a small swing at mid-supply.
Xcb1_4 p1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=16 m=16
XMsw1_4 c1_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=3 ad=2.475 as=2.475 pd=18.23 ps=18.23
XMkn1_4 c1_4 enb4 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_4 c1_4 en4 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_3 p1 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=8 m=8
XMsw1_3 c1_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMkn1_3 c1_3 enb3 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_3 c1_3 en3 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_2 p1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=4 m=4
XMsw1_2 c1_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMkn1_2 c1_2 enb2 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_2 c1_2 en2 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_1 p1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=2 m=2
XMsw1_1 c1_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_1 c1_1 enb1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_1 c1_1 en1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_0 p1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMsw1_0 c1_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMkn1_0 c1_0 enb0 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_0 c1_0 en0 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
XMps2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
XMpw2 p2 p1 a2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMnw2 p2 p1 b2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMns2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* bank 2
Xcb2_4 p2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=16 m=16
XMsw2_4 c2_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=3 ad=2.475 as=2.475 pd=18.23 ps=18.23
XMkn2_4 c2_4 enb4 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_4 c2_4 en4 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_3 p2 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=8 m=8
XMsw2_3 c2_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMkn2_3 c2_3 enb3 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_3 c2_3 en3 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_2 p2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=4 m=4
XMsw2_2 c2_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMkn2_2 c2_2 enb2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_2 c2_2 en2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_1 p2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=2 m=2
XMsw2_1 c2_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_1 c2_1 enb1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_1 c2_1 en1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_0 p2 c2_0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMsw2_0 c2_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMkn2_0 c2_0 enb0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_0 c2_0 en0 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
XMps3 a3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=72 ad=52.2 as=53.65 pd=380.88 ps=391.46
XMpw3 p3 p2 a3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMnw3 p3 p2 b3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMns3 b3 vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02

* bank 3
Xcb3_4 p3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=16 m=16
XMsw3_4 c3_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=3 ad=2.475 as=2.475 pd=18.23 ps=18.23
XMkn3_4 c3_4 enb4 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_4 c3_4 en4 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_3 p3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=8 m=8
XMsw3_3 c3_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMkn3_3 c3_3 enb3 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_3 c3_3 en3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_2 p3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=4 m=4
XMsw3_2 c3_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMkn3_2 c3_2 enb2 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_2 c3_2 en2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_1 p3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=2 m=2
XMsw3_1 c3_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn3_1 c3_1 enb1 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_1 c3_1 en1 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_0 p3 c3_0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMsw3_0 c3_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMkn3_0 c3_0 enb0 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_0 c3_0 en0 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap buffers, the same on every node
XMt1an t1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88
XMt1ap t1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
XMt1bn u1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMt1bp u1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMt2an t2 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88
XMt2ap t2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
XMt2bn u2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMt2bp u2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMt3an t3 p3 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88
XMt3ap t3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
XMt3bn ring_out t3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMt3bp ring_out t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38

* dummy loads for the divider and output buffer inputs
XMdl1n z1 u1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdl1p z1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdl2n z2 u2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdl2p z2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pll_vco
