* Tuning filter: DAC load resistor and two RC sections

.subckt pll_lpf vss iin vctrl

* load, 3.3 kohm: vctrl = iout * R0
Xr0 iin vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1

* first section, 200 ohm and 3.75 pF
Xr1 iin n1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 mult=4 m=4

* second section, 32 kohm
* The MIM part is 0.37 pF because the V-to-I gate adds about 0.1 pF.
* R2 must stay about eight times R0 + R1 or the two poles merge.
Xr2 n1 vctrl vss sky130_fd_pr__res_high_po w=1.41 l=137.5
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.45 l=13.45

* wire estimate
Cw_n1 n1 vss 3f

.ends pll_lpf
