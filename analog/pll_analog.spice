* pll_analog: the analog blocks joined (not a leaf; the benches include it)

.subckt pll_analog vdd vss en ref_clk code7 code6 code5 code4 code3 code2 code1 code0
+ band4 band3 band2 band1 band0 n4 n3 n2 n1 n0 early clk_out
xbias vdd vss en ibias_dac ibias_vi ibias_ring pll_bias
xdac vdd vss ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac
xlpf vss iout vctrl pll_lpf
xvco vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco
xdiv vdd vss ring_out n4 n3 n2 n1 n0 div_out pll_div
xbpd vdd vss ref_clk div_out early pll_bpd
xobuf vdd vss ring_out clk_out pll_obuf

* wire estimates between blocks
cw_ref ref_clk vss 8f
cw_iout iout vss 4f
cw_vctrl vctrl vss 4f
cw_ring ring_out vss 6f
cw_div div_out vss 4f
cw_early early vss 3f
.ends pll_analog
