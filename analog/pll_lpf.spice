* Tuning filter: DAC load resistor and two RC sections

.subckt pll_lpf vss iin vctrl

* load, 3.3 kohm: vctrl = iout * R0
Xr0 iin vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1

* first section, 200 ohm and 3.03 pF
* The DAC's output adds 0.53 to 0.84 pF at iin over the corners (0.77 pF at
* tt), which R1 leaves in parallel with C1 up to well past 25 MHz.
Xr1 iin n1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=19.45 l=19.45 mult=4 m=4

* second section, 26 kohm
* The MIM part is only 0.18 pF because the V-to-I's gate adds 0.39 pF.
* Below about 22 kohm no pair of capacitors gives poles 2:1 apart, and a
* larger R2 leaves less MIM than the gate's spread and adds thermal noise.
Xr2 n1 vctrl vss sky130_fd_pr__res_high_po w=1.41 l=111.5
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55

* wire estimate
Cw_n1 n1 vss 3f

.ends pll_lpf
