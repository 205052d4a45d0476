* Tuning path for the noise benches: bias, DAC at a static code, filter, VCO and output buffer
* Parameters band and code come from the deck. The reference stays high, so the DAC register's
* slave latches hold the code that .ic and .nodeset give them, and the filter starts settled.

vdda vdda 0 {vdd}
vref ref_clk 0 {vdd}

* code and band bits
vc7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vc6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vc5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 code0 0 {vdd*(code - 2*floor(code/2))}
vb4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 band0 0 {vdd*(band - 2*floor(band/2))}

xbias vdda 0 vdda ibias_dac ibias_vi ibias_ring pll_bias
xdac vdda 0 ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac
xlpf 0 iout vctrl pll_lpf
xvco vdda 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco
xobuf vdda 0 ring_out clk_out pll_obuf

* loads and wire estimates as in pll_analog
* The divider's input is left off: it moves the ring by about 1 ppm and triples the run time.
ctree clk_out 0 200f
cw_ref ref_clk 0 8f
cw_iout iout 0 4f
cw_vctrl vctrl 0 4f
cw_ring ring_out 0 6f

* DAC register state, the complement of each bit on the slave node
.ic v(xdac.xff7.s1)={vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
.ic v(xdac.xff6.s1)={vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
.ic v(xdac.xff5.s1)={vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
.ic v(xdac.xff4.s1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.ic v(xdac.xff3.s1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.ic v(xdac.xff2.s1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.ic v(xdac.xff1.s1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.ic v(xdac.xff0.s1)={vdd*(1 - (code - 2*floor(code/2)))}
.nodeset v(xdac.xff7.s1)={vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
.nodeset v(xdac.xff6.s1)={vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
.nodeset v(xdac.xff5.s1)={vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
.nodeset v(xdac.xff4.s1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xdac.xff3.s1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xdac.xff2.s1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xdac.xff1.s1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xdac.xff0.s1)={vdd*(1 - (code - 2*floor(code/2)))}

* register holds
* An operating point can leave a slave latch at its metastable level (it did at ff_cold, where .nodeset
* was not enough), so each slave node is tied to its level through a noiseless 1 kohm conductance,
* which carries no current once the latch holds that level.
vhold7 hold7 0 {vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
ghold7 xdac.xff7.s1 hold7 xdac.xff7.s1 hold7 1m
vhold6 hold6 0 {vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
ghold6 xdac.xff6.s1 hold6 xdac.xff6.s1 hold6 1m
vhold5 hold5 0 {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
ghold5 xdac.xff5.s1 hold5 xdac.xff5.s1 hold5 1m
vhold4 hold4 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
ghold4 xdac.xff4.s1 hold4 xdac.xff4.s1 hold4 1m
vhold3 hold3 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
ghold3 xdac.xff3.s1 hold3 xdac.xff3.s1 hold3 1m
vhold2 hold2 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
ghold2 xdac.xff2.s1 hold2 xdac.xff2.s1 hold2 1m
vhold1 hold1 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
ghold1 xdac.xff1.s1 hold1 xdac.xff1.s1 hold1 1m
vhold0 hold0 0 {vdd*(1 - (code - 2*floor(code/2)))}
ghold0 xdac.xff0.s1 hold0 xdac.xff0.s1 hold0 1m
