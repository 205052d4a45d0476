* Tuning filter: DAC load resistor and two RC sections

.subckt pll_lpf vss iin vctrl

* load, 3.3 kohm: vctrl = iout * R0
Xr0 iin vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1

* first section, 200 ohm and 4.2 pF
* The DAC's output capacitance at iin, which R1 leaves in parallel with C1 up
* to well past 25 MHz, sits in the first pole.
Xr1 iin n1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9 mult=4 m=4

* second section, 26 kohm
* The MIM part is only 0.23 pF because the V-to-I's gate adds more than that.
* Below about 22 kohm no pair of capacitors gives poles 2:1 apart, and a
* larger R2 leaves less MIM than the gate's spread and adds thermal noise.
Xr2 n1 vctrl vss sky130_fd_pr__res_high_po w=1.41 l=111.5
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* wire estimate
Cw_n1 n1 vss 3f

.ends pll_lpf
