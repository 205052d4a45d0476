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

The specification's rows, with the run behind each figure, are in the table of the README. The rows of the closed transistor loop (lock error, reference spur, analog power) are not yet measured in CI: the loop runs only by hand (`make loop`), because at tt it takes longer than a CI run may last. Adding up the blocks' own supply figures at tt gives about 8 mW at 1000 MHz (VCO 5.5, buffer 1.1, DAC 0.6, divider 0.4, bias 0.2), against the specification's 22 mW; that sum is not the loop's measured power.

## Blocks

Every figure here is from the schematic, from `signoff sim signoff/pll.toml BENCH --corner CORNER` runs made while the blocks were designed, unless the row says otherwise. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 °C, low).

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| pll_bias | start-up after a 200 ns supply ramp | 0.19 us | 0.28 us | 0.11 us | bias |
| pll_bias | ibias_dac, ibias_vi, ibias_ring | 9.8, 9.8, 19.7 uA | 10.2, 10.2, 20.5 uA | 10.0, 10.0, 19.9 uA | bias |
| pll_dac | worst DNL, INL (end points) | 0.03, 0.64 LSB | 0.33, 4.0 LSB | 0.08, 0.70 LSB | dac |
| pll_dac | LSB, full scale, pedestal | 0.35, 89.6, 231 uA | 0.35, 88.9, 238 uA | 0.36, 91.7, 237 uA | dac |
| pll_lpf | poles with the V-to-I gate attached | 8.2, 16.4 MHz | 6.2, 12.2 MHz | 10.8, 22 MHz | private .ac run |
| pll_vco | range over 32 bands, code 0 to 255 | 367 to 1333 MHz | 342 to 1194 MHz | 426 to 1642 MHz | tuning |
| pll_vco | least overlap of adjacent bands | 84.7% | 80.0% | 88.9% | tuning |
| pll_vco | DAC span of a band, least to most | 34 to 39% | 26 to 31% | 46 to 51% | tuning |
| pll_vco | N*KT at N = 20 in the band nearest 1000 MHz | 23.8 ps | 19.6 ps | 32.9 ps | tuning |
| pll_vco | band and code for 1000 MHz | 28, 107 | 29, 131 | 23, 123 | tuning |
| pll_div | wrong ratios, N = 12 to 20 at 1 and 1.6 GHz | 0 | 0 | 0 | div |
| pll_div | output high time at 1 GHz over N | 6.0 to 10.0 ns | 6.1 to 10.1 ns | 6.0 to 10.0 ns | div |
| pll_div | power at N = 20, 1 GHz | 0.42 mW | 0.39 mW | 0.45 mW | div |
| pll_bpd | decision offset (positive: div_in must lead) | -0.17 ps | +1.44 ps | -0.27 ps | bpd |
| pll_bpd | aperture, bounded by the 0.05 ps search step | under 0.05 ps | under 0.05 ps | under 0.05 ps | bpd |
| pll_obuf | output duty at 1 GHz from a 50% input, into 200 fF | 50.7% | 50.1% | 51.0% | private run |

The VCO draws 3.08 mA at 991 MHz at tt (ring, V-to-I and tap buffers). Ten fixed mismatch seeds of the output buffer alone at ss_hot gave 49.6 to 50.5% duty (private run); the duty row itself needs the drawn ring.

The blocks were also run once at the two crossings that the specification's ranges allow, ss at 1.71 V and -40 °C, and ff at 1.71 V and 125 °C (`--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.71`). The bias, divider and detector work there. The bias current drifts by about +0.29% a kelvin, so it is 36% low at the slow cold crossing and 60% high at the fast hot one, and the ring follows it: it covers only 133 to 680 MHz at the first and 778 to 2069 MHz at the second, where the DAC also runs out of headroom. Both cases are on the open list.

## Loop settings

The loop runs at beta = 0.12 and alpha = beta/32. The bandwidth of a bang-bang loop depends on the jitter at its detector, which the estimator tracks through g, so these coefficients set a closed-loop bandwidth near 2 MHz once g has converged. In the transistor loop bench, which has no noise, g is preset to 1.0 and the estimator is off, because the detector's gain there is set by the loop's own limit cycle rather than by jitter.

The modulator's quantizer step is 1 code for training and tracking alike. A g learnt with a larger step is wrong once the step is reduced, because G depends on the modulator's share of the jitter at the detector.

## Open items

See `signoff/pending`. In short: the event-driven loop model and every row it carries, the band search, sequencer, lock detection and register block, the drawn VCO and the duty-cycle bench, the logic bench and the flow, and the transistor loop in CI and at the slow and fast corners.
