# paced-core datasheet

paced-core generates the core clock of a many-core accelerator on SKY130. An integer-N bang-bang digital PLL multiplies a 50 MHz reference by N = 12 to 20, giving 600 to 1000 MHz from a 1.8 V supply (plus or minus 5%) between -40 and 125 °C. The logic runs on the reference clock. It turns the detector's early/late decisions into an 8-bit DAC code through a PI filter and a second-order delta-sigma modulator, and normalises the loop gain by g, the sum of an eight-tap LMS estimate of the loop gain G. The analog path is a current-steering DAC, a second-order RC filter, a V-to-I and a three-stage current-starved ring with a 5-bit capacitor band bank, a TSPC divider and a TSPC bang-bang detector.

This first cut is all schematic. Every figure below names the run that made it and whether it comes from the schematic, the estimator's discrete-time model or an extracted layout (none yet). Rows of the specification that have no figure yet are in `signoff/pending` with the reason.

## Pins of the analog macro (pll_analog)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| en | in | bias enable, high to run |
| ref_clk | in | 50 MHz reference, full swing |
| code7 .. code0 | in | DAC code from the logic, taken on the falling edge of ref_clk |
| band4 .. band0 | in | capacitor band, static; band 31 is the fastest |
| n4 .. n0 | in | division ratio N = 12 to 20, static |
| early | out | detector decision, 1 when the divider edge came before the reference edge, stable from the falling edge of ref_clk |
| clk_out | out | buffered clock into the 200 fF clock tree |

## Pins of the loop logic (pll_core)

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n | in | reference clock; asynchronous active-low reset |
| early | in | from pll_analog |
| band_preset[4:0] | in | band, passed to the analog macro (band search comes later) |
| integral_preset[23:0] | in | integral path in codes with 16 fractional bits, loaded during reset |
| g_preset[15:0] | in | g in 4.12, used until the estimator runs |
| beta[15:0], alpha[15:0] | in | loop coefficients as 0.16 fractions (0.12 and 0.12/32 are 7864 and 246) |
| step[1:0] | in | modulator quantizer step of 1, 2 or 4 codes |
| est_enable, freeze | in | estimator runs; freeze holds taps, g and 1/g while the PI filter keeps tracking |
| code[7:0] | out | DAC code |
| band[4:0] | out | band to the analog macro |
| g[15:0] | out | loop-gain estimate in 4.12 |
| converged, failed | out | estimator flags |

## Results

RESULTS_TABLE

## Blocks

BLOCK_TABLE

## Loop settings

The loop runs at beta = 0.12 and alpha = beta/32. The bandwidth of a bang-bang loop depends on the jitter at its detector, which the estimator tracks through g, so these coefficients set a closed-loop bandwidth near 2 MHz once g has converged. In the transistor loop bench, which has no noise, g is preset to 1.0 and the estimator is off, because the detector's gain there is set by the loop's own limit cycle rather than by jitter.

The modulator's quantizer step is 1 code for training and tracking alike. A g learnt with a larger step is wrong once the step is reduced, because G depends on the modulator's share of the jitter at the detector.

## Open items

See `signoff/pending`. In short: the event-driven loop model and every row it carries, the band search, sequencer, lock detection and register block, the drawn VCO and the duty-cycle bench, the logic bench and the flow, and the transistor loop at the slow and fast corners.
