* 8-bit current-steering DAC with a falling-edge input register

* Static master-slave flop: the master follows d while ck is high and the
* slave takes it over on the falling edge.
.subckt pll_dac_flop vdd vss d ck ckb q qb
XMt1n d ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1p d ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2n m3 ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2p m3 ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMt3n m2 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3p m2 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3n q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi3p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4n s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4p s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt4n s3 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt4p s3 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement output
* qb comes from the master through its own slave gate, so q and qb switch
* together and a cell's two switches get mirrored edges. The keeper is q, so
* the state follows s1 at the operating point.
XMt5n m3 ckb s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt5p m3 ck s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5n qb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi5p qb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt6n q ck s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt6p q ckb s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy loads on qb, matching Mi4 and Mt6 on q
* Without them q is the slower edge, and at ss_hot a carry gains 0.2 LSB.
XMi6n s4 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi6p s4 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt7n qb ck qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt7p qb ckb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pll_dac_flop


.subckt pll_dac vdd vss ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias iout

* clock buffer
XMck1n ckb0 ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck1p ckb0 ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 16 transmission gates
XMck2n ck ckb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMck2p ck ckb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMck3n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMck3p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* input register
Xff7 vdd vss code7 ck ckb q7 qb7 pll_dac_flop
Xff6 vdd vss code6 ck ckb q6 qb6 pll_dac_flop
Xff5 vdd vss code5 ck ckb q5 qb5 pll_dac_flop
Xff4 vdd vss code4 ck ckb q4 qb4 pll_dac_flop
Xff3 vdd vss code3 ck ckb q3 qb3 pll_dac_flop
Xff2 vdd vss code2 ck ckb q2 qb2 pll_dac_flop
Xff1 vdd vss code1 ck ckb q1 qb1 pll_dac_flop
Xff0 vdd vss code0 ck ckb q0 qb0 pll_dac_flop

* switch drivers
* sel_b low steers a cell to iout, dump_b low steers it to the dump, each
* from its own flop output through equal inverters
XMsel7n sel_b7 q7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMsel7p sel_b7 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMdmp7n dump_b7 qb7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMdmp7p dump_b7 qb7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMsel6n sel_b6 q6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsel6p sel_b6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMdmp6n dump_b6 qb6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdmp6p dump_b6 qb6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMsel5n sel_b5 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel5p sel_b5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdmp5n dump_b5 qb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp5p dump_b5 qb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsel4n sel_b4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel4p sel_b4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp4n dump_b4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdmp4p dump_b4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel3n sel_b3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel3p sel_b3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp3n dump_b3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdmp3p dump_b3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel2n sel_b2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel2p sel_b2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp2n dump_b2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdmp2p dump_b2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel1n sel_b1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel1p sel_b1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp1n dump_b1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdmp1p dump_b1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsel0n sel_b0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsel0p sel_b0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdmp0n dump_b0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdmp0p dump_b0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference, 412 units take ibias (160 uA)
* unit W/L = 1/4, 0.388 uA
* The reference's own noise reaches vctrl through the pedestal, so it runs
* at 160 uA instead of 10 uA to lower that noise.
* An LSB below carries 0.92 of a lone unit's current, so the reference has
* 412 units rather than 448 and every mirror keeps its former current.
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=412 m=412 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pedestal, 585 units: 0.76 V on R0 at code 0 (tt)
XMped iout ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=585 m=585 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary cells, 9 units and one unit switch per LSB
* An LSB is three parallel stacks of three units in series, 9 times a unit's
* gate area at its W/L, so a cell's current spreads about 1.3% where one unit
* spreads 4.0%. Stacks of the reference's own unit track it within 0.5% at
* every corner. A single long device falls in another model bin, and one
* of 4/16 moved 13% against the unit.
* The bottom units of each pair of stacks share a drain. A larger switched
* node (four stacks of four, drains apart) slowed the step after the 127/128
* carry by 0.015 LSB in the model's table.
XMc7a c7a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=384 m=384 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc7b c7b ibias c7a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=384 m=384 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc7c d7 ibias c7b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=384 m=384 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs7 iout sel_b7 d7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=128 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd7 dump dump_b7 d7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=128 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc6a c6a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=192 m=192 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6b c6b ibias c6a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=192 m=192 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6c d6 ibias c6b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=192 m=192 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs6 iout sel_b6 d6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=64 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd6 dump dump_b6 d6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=64 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc5a c5a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=96 m=96 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5b c5b ibias c5a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=96 m=96 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5c d5 ibias c5b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=96 m=96 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs5 iout sel_b5 d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5 dump dump_b5 d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc4a c4a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=48 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4b c4b ibias c4a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=48 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4c d4 ibias c4b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=48 m=48 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs4 iout sel_b4 d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4 dump dump_b4 d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3a c3a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=24 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3b c3b ibias c3a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=24 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3c d3 ibias c3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=24 m=24 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs3 iout sel_b3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3 dump dump_b3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2a c2a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2b c2b ibias c2a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2c d2 ibias c2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=12 m=12 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs2 iout sel_b2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2 dump dump_b2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1a c1a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1b c1b ibias c1a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1c d1 ibias c1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=6 m=6 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs1 iout sel_b1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1 dump dump_b1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc0a c0a ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc0b c0b ibias c0a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc0c d0 ibias c0b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=3 m=3 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMs0 iout sel_b0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0 dump dump_b0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump servo
* An amplifier holds the dump at iout through a pmos follower, so a cell's
* drain does not move when it is steered. The diode that held the dump
* before lost about 16 fC a carry.

* input shift, 5.9 uA a side
* Matched nmos followers move both inputs down by one Vgs, which keeps the
* pmos pair working with iout from about 0.6 to 1.3 V.
XMshift_src shift_bias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=15 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshift_bias shift_bias shift_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshift_out_sink shift_out shift_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshift_dump_sink shift_dump shift_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshift_out vdd iout shift_out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshift_dump vdd dump shift_dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, 11 uA tail
* The pair is regular-Vt: its larger Vsg lifts the tail node, which leaves
* the output device in saturation when the follower's Vsg is small (hot,
* low dump current). An lvt pair lost all its gain at code 191 at 125 C.
XMservo_tail servo_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=29 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMservo_in_out servo_mirror shift_out servo_tail servo_tail sky130_fd_pr__pfet_01v8 w=16 l=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMservo_in_dump servo_gate shift_dump servo_tail servo_tail sky130_fd_pr__pfet_01v8 w=16 l=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMservo_mirror servo_mirror servo_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMservo_load servo_gate servo_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole, 15 to 22 MHz unity gain
XCservo servo_gate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* follower into vss
* Its well sits on vdd: the body effect raises Vsg, which leaves the pair's
* output device in saturation at ss_hot near full code.
XMfollow dump servo_gate vss vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 mult=2 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* standing current, keeps the follower on at code 255
XMstanding dump ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=29 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cw_iout iout vss 10f
Cw_ck ck vss 8f
Cw_ckb ckb vss 8f

.ends pll_dac
