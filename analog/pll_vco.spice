* Current-starved three-stage ring with V-to-I and a 5-bit capacitor bank

.subckt pll_vco vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out

* bias inputs
* lvt diodes keep both pins above vdd - 1 V; long channels for flicker
XMpr ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMpv ibias_vi ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* fixed share, 240 uA diodes
* The ring's fixed starving devices sit on vbpf and vbnf, which follow these
* diodes through a filter near 1 kHz, so neither the diodes' noise nor the
* bias's reaches the ring in the loop's band. The diodes are the ring's
* devices at their lengths, so the share tracks over the corners.
XMpf nfix ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=4 nf=20 ad=27.84 as=29.23 pd=197.8 ps=207.69
XMnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.77
XMnf2 vbpr nfix vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.77
XMpfd vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=0.35 nf=3 ad=3.915 as=5.22 pd=27.87 ps=46.45
XMpfn vbnr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=5.22 as=6.09 pd=37.74 ps=50.32
XMnfd vbnr vbnr vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.3 nf=2 ad=2.61 as=3.915 pd=18.58 ps=37.16

* fixed share filters, 8 Mohm and about 20 pF of gate
* one device each, so no node sits between two xhigh devices
Xrfp vbpr vbpf vss sky130_fd_pr__res_xhigh_po w=0.35 l=1400
Xcfp vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 mult=7 m=7
Xrfn vbnr vbnf vss sky130_fd_pr__res_xhigh_po w=0.35 l=1400
Xcfn vss vbnf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 mult=7 m=7

* filter bypass during start
* The filters settle in about 1 ms, so the switches short their resistors
* until dly rises, about 4 us after current first flows in nfix, when the
* bias's ibias_vi line has settled. idle holds dly low while the bias is off,
* so every start is bypassed.
XMid_p idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMid_n idle nfix vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two long pmos in series charge dly
XMdl_pu1 dlm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_pu2 dly vss dlm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcdl vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=20
XMdl_idle dly idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp_p byp dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbp_n byp dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbb_p bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbb_n bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Switches of both types, so each filtered node has a junction to either
* rail. xhigh poly's model grows with the voltage across it, and a node held
* by it alone found operating points at thousands of volts at the slow
* crossing. lvt: vbpr and vbnr sit 0.6 to 0.9 V from either rail.
XMbyp_p vbpr bypb vbpf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbyp_pn vbpr byp vbpf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbyp_n vbnr byp vbnf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbyp_np vbnr bypb vbnf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* V-to-I reference, 39.4 uA into seven segments of R0's form
* vref and the filter's R0 are the same resistor drawn alike and fed from the
* same bias, so vctrl - vref scales with the sheet resistance and the V-to-I
* gain does not. XMpvr is trimmed to balance the pair at code 128 against
* the DAC and bias as simulated, at XMpv's 8 um fingers: the models are
* binned by finger width, and 11 um fingers moved vref by 40 mV.
XMpvr vrefr ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=8 nf=16 ad=18.27 as=18.54 pd=130.6 ps=147.4
Xrref1 vrefr r1 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=13.1
Xrref7 r6 vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1

* vref filter, about 400 kHz
* vref is a reference and not part of the tuning path, so its mirror's white
* noise can be filtered without slowing the loop. Most of the filter's R is
* Rvf rather than Rref, so with Rvf shorted during start vref follows the
* mirror three times faster than Rref alone would charge the capacitor.
Xrvf vrefr vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=8
Xcref vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 mult=2 m=2
XMbyp_r vrefr byp vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbyp_rp vrefr bypb vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails, 600 uA each
XMpvt ntail ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=4 nf=96 ad=139.2 as=142.1 pd=987.84 ps=1008.4
* 576/3: 100 mV of headroom at code 0 with the pair balanced at mid-code
XMnt ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=576 l=3 nf=60 ad=83.52 as=84.91 pd=593.4 ps=613.2
XMnt1 s1 ntail vss vss sky130_fd_pr__nfet_01v8 w=576 l=3 nf=60 ad=83.52 as=84.91 pd=593.4 ps=613.2
XMnt2 s2 ntail vss vss sky130_fd_pr__nfet_01v8 w=576 l=3 nf=60 ad=83.52 as=84.91 pd=593.4 ps=613.2

* degenerated pair
* lvt: tail headroom at ff_cold, code 0
* Short channels keep the gate load on vctrl near 0.1 pF, which sets the
* filter's second pole.
XMi1 vbp vctrl s1 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XMi2 vdd vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* degeneration, 400 ohm in two equal segments
Xrs1 s1 sm vss sky130_fd_pr__res_high_po w=8.46 l=4.15
Xrs2 sm s2 vss sky130_fd_pr__res_high_po w=8.46 l=4.15

* tuning diodes, the V-to-I's current alone, about 600 uA at mid-code
* The ring's tuning devices take about 40% of its current, so the
* diodes' noise and the V-to-I's reach the ring scaled by that share. Longer
* than the ring's devices for flicker and gm/Id, and sized for the fixed
* lines' gate voltages at tt.
XMpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=18 ad=26.1 as=27.55 pd=185.2 ps=205.8
XMpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=24.65 pd=164.6 ps=185.2
XMnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=10.15 pd=61.74 ps=82.32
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
* Tuning and fixed starving devices side by side, two to three: this sets
* the fine range of a band near 19% at tt. Their width is set by band 31 at the
* slow crossing with the drawn wiring, about 200 fF on each ring node and 40
* to 130 fF on each bottom plate. lvt pmos at its 0.35 um minimum and nmos at
* twice Lmin for flicker.
XMps1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=247 l=0.35 nf=38 ad=35.81 as=36.76 pd=258 ps=271.6
XMpsf1 a1 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=377 l=0.35 nf=58 ad=54.66 as=55.61 pd=393.8 ps=407.4
XMpw1 p1 p3 a1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.32 pd=84.64 ps=95.22
XMnw1 p1 p3 b1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.075 pd=31.74 ps=42.32
XMns1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=123.5 l=0.3 nf=19 ad=17.91 as=18.85 pd=129 ps=142.6
XMnsf1 b1 vbnf vss vss sky130_fd_pr__nfet_01v8 w=188.5 l=0.3 nf=29 ad=27.33 as=28.27 pd=196.9 ps=210.5

* bank 1
* 4.85 um units with 1.6 um switches, every bit made of equal unit cells,
* so the period, which is linear in the switched capacitance, steps evenly.
* The switch grounds the bottom plate. While it is open, the small gate ties
* the plate to the ring node, so the plate never swings below vss and the
* switch stays off.
Xcb1_4 p1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=16 m=16
XMsw1_4 c1_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=16 m=16 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_4 c1_4 enb4 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_4 c1_4 en4 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_3 p1 c1_3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=8 m=8
XMsw1_3 c1_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=8 m=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_3 c1_3 enb3 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_3 c1_3 en3 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_2 p1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=4 m=4
XMsw1_2 c1_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=4 m=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_2 c1_2 enb2 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_2 c1_2 en2 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_1 p1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=2 m=2
XMsw1_1 c1_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=2 m=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_1 c1_1 enb1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_1 c1_1 en1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_0 p1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMsw1_0 c1_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn1_0 c1_0 enb0 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp1_0 c1_0 en0 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2
XMps2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=247 l=0.35 nf=38 ad=35.81 as=36.76 pd=258 ps=271.6
XMpsf2 a2 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=377 l=0.35 nf=58 ad=54.66 as=55.61 pd=393.8 ps=407.4
XMpw2 p2 p1 a2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.32 pd=84.64 ps=95.22
XMnw2 p2 p1 b2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.075 pd=31.74 ps=42.32
XMns2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=123.5 l=0.3 nf=19 ad=17.91 as=18.85 pd=129 ps=142.6
XMnsf2 b2 vbnf vss vss sky130_fd_pr__nfet_01v8 w=188.5 l=0.3 nf=29 ad=27.33 as=28.27 pd=196.9 ps=210.5

* bank 2
Xcb2_4 p2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=16 m=16
XMsw2_4 c2_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=16 m=16 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_4 c2_4 enb4 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_4 c2_4 en4 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_3 p2 c2_3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=8 m=8
XMsw2_3 c2_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=8 m=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_3 c2_3 enb3 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_3 c2_3 en3 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_2 p2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=4 m=4
XMsw2_2 c2_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=4 m=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_2 c2_2 enb2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_2 c2_2 en2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_1 p2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=2 m=2
XMsw2_1 c2_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=2 m=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_1 c2_1 enb1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_1 c2_1 en1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_0 p2 c2_0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMsw2_0 c2_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn2_0 c2_0 enb0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2_0 c2_0 en0 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 3
XMps3 a3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=247 l=0.35 nf=38 ad=35.81 as=36.76 pd=258 ps=271.6
XMpsf3 a3 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=377 l=0.35 nf=58 ad=54.66 as=55.61 pd=393.8 ps=407.4
XMpw3 p3 p2 a3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.32 pd=84.64 ps=95.22
XMnw3 p3 p2 b3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.075 pd=31.74 ps=42.32
XMns3 b3 vbn vss vss sky130_fd_pr__nfet_01v8 w=123.5 l=0.3 nf=19 ad=17.91 as=18.85 pd=129 ps=142.6
XMnsf3 b3 vbnf vss vss sky130_fd_pr__nfet_01v8 w=188.5 l=0.3 nf=29 ad=27.33 as=28.27 pd=196.9 ps=210.5

* bank 3
Xcb3_4 p3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=16 m=16
XMsw3_4 c3_4 en4 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=16 m=16 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn3_4 c3_4 enb4 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_4 c3_4 en4 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_3 p3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=8 m=8
XMsw3_3 c3_3 en3 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=8 m=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn3_3 c3_3 enb3 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_3 c3_3 en3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_2 p3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=4 m=4
XMsw3_2 c3_2 en2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=4 m=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn3_2 c3_2 enb2 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_2 c3_2 en2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_1 p3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=2 m=2
XMsw3_1 c3_1 en1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 mult=2 m=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMkn3_1 c3_1 enb1 p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp3_1 c3_1 en1 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_0 p3 c3_0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMsw3_0 c3_0 en0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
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
