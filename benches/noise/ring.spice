* Ring bench for the noise runs: bias and VCO with the output buffer, vctrl from a source
* The DAC and filter only set vctrl here, and the DAC's static register makes every time step
* about six times dearer, so they are left out. The bias's DAC output sinks from the supply.

vdda vdda 0 {vdd}
vring vctrl 0 {vctrl}
vb4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 band0 0 {vdd*(band - 2*floor(band/2))}

xbias vdda 0 vdda vdda ibias_vi ibias_ring pll_bias
xvco vdda 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco
xobuf vdda 0 ring_out clk_out pll_obuf

* loads and wire estimates as in pll_analog
ctree clk_out 0 200f
cw_vctrl vctrl 0 4f
cw_ring ring_out 0 6f
