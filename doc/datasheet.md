# paced-core datasheet

paced-core generates the core clock of a many-core accelerator on SKY130. An integer-N bang-bang digital PLL multiplies a 50 MHz reference by N = 12 to 20, giving 600 to 1000 MHz from a 1.8 V supply (plus or minus 5%) between -40 and 125 °C. The logic runs on the reference clock. It turns the detector's early/late decisions into an 8-bit DAC code through a PI filter and a second-order delta-sigma modulator, and normalises the loop gain by g, the sum of an eight-tap LMS estimate of the loop gain G. The analog path is a current-steering DAC, a second-order RC filter, a V-to-I and a three-stage current-starved ring with a 5-bit capacitor band bank, a TSPC divider and a TSPC bang-bang detector.

pll_vco (the ring with its band bank and V-to-I) is drawn in Magic (`layout/pll_vco.tcl`, 2730 x 121 um), and every bench simulates its capacitance-only extraction. The other blocks are schematic. Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the loop model. Rows of the specification that miss or have no figure yet are in `signoff/pending` with the reason.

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

## Pins of the loop logic (pll_ctrl)

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n | in | reference clock; asynchronous active-low reset, released on a falling reference edge |
| early | in | from pll_analog |
| div_clk | in | divider output, for the frequency count only (at most 125 MHz during band search) |
| bus_en, bus_we, bus_addr[3:0], bus_wdata[15:0] | in | register bus, synchronous to clk |
| bus_rdata[15:0] | out | read data, registered on the edge that samples a read |
| code[7:0] | out | DAC code, taken by the DAC on the falling edge |
| band[4:0] | out | capacitor band |
| n_div[4:0] | out | division ratio in use, always 12 to 20 |
| bias_en | out | bias enable |
| lock, loss_of_lock | out | lock flag, and the sticky loss-of-lock bit |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] estimator enable, [2] freeze, [3] manual band, [4] relock (write 1), [6:5] quantizer step (0: 1 code, 1: 2 codes, 2: 4 codes), [7] reload the taps from g preset (write 1) | 0x0003 |
| 1 | N | [4:0], 12 to 20; any other value sets the N error bit and the old N stays in use | 16 |
| 2 | beta | 0.16 | 7864 (0.12) |
| 3 | alpha | 0.16 | 246 (beta/32) |
| 4 | status | [0] lock, [1] loss of lock (sticky, write 1 to clear), [2] estimator converged, [3] estimator failed, [7:4] sequencer state, [8] N error (sticky, write 1 to clear) | 0 |
| 5 | band | [4:0]; the written value is used when manual band is set; reads the band in use | 16 |
| 6 | DAC code | [7:0], read only | |
| 7 | g | 4.12, read only | |
| 8 | g preset | 4.12, used before the estimator runs, while it is off and after a failure | 4096 (1.0) |

The sequencer states are 0 off, 1 bias start (64 cycles), 2 band search, 3 acquire and 4 track. After reset the loop starts by itself at N = 16. A write of a legal, different N or of the relock bit starts a relock, which always runs band search, even with freeze set, and loads the integral through its own port, so the taps, g and 1/g survive. Band search holds the code at 128 and walks the band by successive approximation on divider counts over windows of 16 to 64 cycles, then keeps the nearest band. Acquisition starts the integral at 128.0, or at 192.0 when band search ended on band 31 still counting slow (64.0 on band 0 still counting fast), with both loop steps shifted up by nine gears (the steps of g = 1.0), halving every 32 cycles. Tracking starts at gear 2 and drops to gear 0 when lock asserts. Lock asserts after two 64-cycle windows in a row in which the sign sum stays within 16 and the divider's Gray count, sampled on the falling reference edge, moved by exactly 64. Once locked, a count other than 64 or a code at a rail for a whole window drops lock and starts a relock. The estimator starts 2048 cycles after lock when it is enabled. Its converged flag is judged after its last step-size gear, and a failure reloads the taps from g preset and holds 1/g at its reciprocal.

## Bring-up code

`firmware/pll_bringup.c` brings the loop up through the register bus alone. The platform supplies a 16-bit bus write and read by address and a wait of a number of reference cycles, and every time-out is a count of those cycles. Each call returns one status. A call that fails puts control and N back as it found them and reads the five writable registers again, so the caller never loses its settings.

| Call | What it does |
|---|---|
| pll_power_up(n) | writes N, turns the loop off and on, waits for lock (bias start, band search, acquisition), estimator off |
| pll_search_band(&band) | clears manual band and relocks, returns the band found |
| pll_enable_estimator, pll_wait_converged | restarts the estimator from g preset and waits for its converged flag |
| pll_freeze(frozen) | holds or releases taps, g and 1/g; release restarts the step-size ladder |
| pll_change_n(n) | writes a new N, which starts a relock, and waits for lock; an illegal N leaves the old one in use |
| pll_recover | waits for the sequencer's own relock after a loss of lock, requests one more if it does not come, then clears the loss bit |

| Status | Meaning |
|---|---|
| PLL_OK | done |
| PLL_ERROR_N | N outside 12 to 20, refused by the logic |
| PLL_ERROR_DISABLED | the loop, or the estimator for its waits, is off |
| PLL_ERROR_NOT_LOCKED | the call needs a locked loop |
| PLL_ERROR_SEQUENCER | the sequencer did not answer a request |
| PLL_ERROR_LOCK_TIMEOUT | no lock within the lock limit |
| PLL_ERROR_CALIBRATION_FAILED | the estimator's failed flag |
| PLL_ERROR_CONVERGE_TIMEOUT | no converged flag within the convergence limit |
| PLL_ERROR_REGISTER | a register read back other than written or than found |

The default limits are 5000 cycles for lock (five times the specification's cold start), 200000 for convergence and 8 for the sequencer to answer a request. `make bringup-test` runs 21 cases against the model at tt, among them an illegal N (11, 21 and 31), a calibration that fails (400 ps of reference jitter drives g under its rail), a lock that never comes (a blocks file whose ring cannot reach the target) and bus writes that are lost.

## Results

The specification's rows, each with its limit, figures by corner, source (model, schematic or extracted layout) and the run that made it, are in the table of the README, written from the whole CI run on commit 712f0b2. In short: the band rows are met on the extracted VCO at every corner and crossing, and the model locks within 15.2 us, calibrates the bandwidth to 1.8 to 2.3 MHz at 1 and 2 ps of reference jitter and returns within 10% after the freeze test at every corner. The jitter estimate at tt is 15.9 ps against 15 ps (V-to-I 10.0, ring 6.0, bias 4.6, filter 4.0, modulator 2.9, DAC 2.4 ps by source). The transistor loop's lock error is 11.4, 16.4 and 13.2 ps at tt, ss_hot and ff_cold, with no count or sign error in the ten transistor cycles, a reference spur of -55 to -63 dBc and 16.9 mW of analog power at tt. g settles too slowly from its presets at every corner, and it reads 19% above G at ff_cold.

## Blocks

The figures here come from `signoff sim signoff/pll.toml BENCH` runs made while the blocks were designed, one corner a run, on the circuits of this release (the tuning and vco rows from the runs of 21 December after the V-to-I was resized, the lock points from bench model's runs of 04:19 UTC that day). pll_vco is the extracted layout in every run below except where a row says schematic, and the other blocks are schematic. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 °C, low). The crossings are ss at -40 °C and 1.71 V, and ff at 125 °C and 1.71 V.

| Block | Figure | tt | ss_hot | ff_cold | Crossings (ss, ff) | Bench |
|---|---|---|---|---|---|---|
| pll_bias | start-up after a 200 ns supply ramp | 0.30 us | 0.39 us | 0.26 us | 0.39, 0.32 us | bias |
| pll_bias | ibias_dac, ibias_vi, ibias_ring (operating point, bias alone) | 157.8, 9.85, 19.7 uA | | | | private deck |
| pll_bias | power | 0.81 mW | 0.63 mW | 1.02 mW | | bias |
| pll_dac | worst DNL | 0.012 LSB | 0.081 LSB | 0.006 LSB | 0.012, 0.008 LSB | dac |
| pll_dac | mean error toggling 63/64, 127/128, 191/192 | -0.07, -0.10, -0.05 LSB | 0.03, -0.01, 0.07 LSB | 0.01, -0.08, 0.01 LSB | worst 0.17, 0.10 LSB | dac |
| pll_dac | power | 0.94 mW | 0.92 mW | 1.01 mW | 0.59, 0.81 mW | dac |
| pll_vco | range over 32 bands, code 0 to 255 (extracted) | 324.1 to 1365.3 MHz | 224.7 to 1041.3 MHz | 466.2 to 1871.7 MHz | 220.0 to 1034.5, 431.0 to 1534.7 MHz | tuning |
| pll_vco | least overlap of adjacent bands (extracted) | 73.4% | 69.1% | 77.3% | 77.8%, 64.3% | tuning |
| pll_vco | lock point for 1000 MHz, band and code (extracted) | 27, 121.7 | 31, 204.5 | 19, 129.4 | | model |
| pll_vco | least margin of the band span over 600 to 1000 MHz, ideal bias (extracted) | 22.3% | 9.7% | 18.9% | | vco (signoff/vco.toml) |
| pll_vco | ring at band 15, code 128 against temperature (schematic) | -0.004 %/K over -40 to 125 °C | | | | private deck |
| pll_div | wrong ratios, N = 12 to 20 at 1 and 1.6 GHz | 0 | 0 | 0 | 0, 0 | div |
| pll_bpd | decision offset | | | | 0.02, 2.56 ps | bpd |

pll_vco measures 2730 by 121 um (3.31e5 um^2). Its devices sit in one row under a channel of metal3 tracks, with the bank's MIM capacitors above the channel, and the three stages and their ring tracks are alike. DRC (KLayout deck and Magic's full rules) is clean and LVS matches. The drawn wiring, about 200 fF on each ring node, takes the place of the schematic's fixed loads, so the schematic alone runs about 2.5 times faster than the drawn cell and is not used in any bench. The benches simulate Magic's capacitance-only extraction with the fingers of each device merged into one instance (`doc/notes/extraction-merged-fingers.md`).

![pll_vco as drawn](layout_vco.png)

The bias feeds the DAC, the V-to-I and the ring from one degenerated output diode whose gate line is filtered at 1.7 kHz, with the filter resistor shorted for about 3 us after start-up. A branch whose current falls with temperature is mixed in ahead of that diode, fifteen parts to one of the beta multiplier's, which makes the ring's frequency at a fixed code flat over temperature. The DAC's dump is servoed to iout, and each cell's two switches are driven from the two outputs of its flop, so steering across a carry moves no drain node. The V-to-I runs its degenerated pair from 600 uA tails, and its starving diodes are longer than the ring's starving devices (pmos 320/0.5, nmos 164/1), because their noise reaches the ring unfiltered (`doc/notes/vi-flicker.md`).

## Loop settings

The loop runs at beta = 0.12 and alpha = beta/32. The bandwidth of a bang-bang loop depends on the jitter at its detector, which the estimator tracks through g, so these coefficients set a closed-loop bandwidth near 2 MHz once g has converged. In the loop bench, which has no noise, g is preset to 1.0 and the estimator is off, because the detector's gain there is set by the loop's own limit cycle rather than by jitter.

The modulator's quantizer step is 1 code for training and tracking alike, the reset value of the step field. The model compared 1 and 2 codes: at 2 codes g converges faster but reads further above G, because the dither is then most of the detector's input, and the bandwidth rows miss (`doc/notes/model-quantizer-step.md`).

## Open items

See `signoff/pending`. In short: the jitter estimate (15.9 ps against 15 ps), g's settling and its estimate at ff_cold, the model's agreement with the transistor loop at tt and ff_cold, the logic bench's six failed checks, the duty-cycle bench, the flow and the bring-up code.
