# A filter on the V-to-I's tail gate line

The V-to-I's two bias copies hang on one gate line, ibias_vi. The 10 uA input diode XMpv (32/8) turns the bias's output into that line's voltage. The tail mirror XMpvt (960/4) copies it 60 times into the 600 uA tails, and XMpvr (128/8) copies it 4 times into the 40 uA that sets vref across Rref, with vref filtered by Xcref near 400 kHz. The tails only bias the degenerated pair, so a series resistor into XMpvt's gate, with the gate's own capacitance, looked like a way to low-pass the line's white noise without a pole in the loop. The idea was a pole of a few hundred kHz, since the loop suppresses the tuning path's noise below its 2 MHz bandwidth. We tried it and left pll_vco unchanged, because every version raised or held the model's jitter row.

## How the variants were judged

Every figure here is an estimate from simulated sensitivities and device noise, not a measured jitter. The variants were judged with a private harness, not a bench of the project, in three steps.

1. The noise bench's tuning-path .noise deck ran on the extracted pll_vco at tt, with the variant's devices written into the extracted netlist. It used the operating point of the CI model run at tt (band 23, code 107, df/dvbp -1349.7 MHz/V, df/dvbn 3575.1 MHz/V). No variant moves the DC operating point, because no current flows in a gate line.
2. The bias, vi_mirror, DAC and filter keys were fitted as the noise bench fits them. For the unchanged cell this gives the CI run's keys to six digits.
3. The model's jitter row ran alone on the CI run's blocks file with those keys. A single run moves by up to 0.2 ps when a key changes by 0.1%, because a different noise sequence is drawn, so each figure is the mean of six runs whose vi_mirror white key was scaled by 0.9985 to 1.0015. The unchanged cell gives 15.74 +/- 0.08 ps this way (15.90 ps in one run, 15.89 ps in CI).

## Why a series resistor makes it worse

The line is not white at the loop's bandwidth. At tt it shows 16.1 kohm at low frequency and about 28 pF, so it already has a pole at 350 kHz (AC analysis, extracted). The loop weights the ring's frequency noise about evenly below 2 MHz, so what counts is the line's noise from 10 kHz to that pole. A resistor with a pole inside this band does not remove that noise. Its own 4kTR sits on the tails' gate below the pole, and 30 kohm is twice the line's 16 kohm. An RC in the band leaves kT/C on the gate whatever R is.

The line's noise also reaches the ring along two paths of opposite sign. Through the tails it raises XMi1's current. Through vref it raises XMi2's gate and takes current from XMi1. In the band that counts the vref path is the larger. Filtering the tails alone therefore takes away part of a cancellation. A noiseless 1 Mohm and 100 pF on the tails' gate raised the row to 16.23 ps, the same on XMpvr's gate lowered it to 15.50 ps, and on both gates to 14.80 ps.

| Variant (resistor from ibias_vi to XMpvt's gate, capacitor from there to vdd) | Pole | Jitter row (ps) | vi_mirror (ps) | bias (ps) |
|---|---|---|---|---|
| unchanged | 350 kHz on ibias_vi | 15.74 | 10.01 | 4.61 |
| 3 kohm | 2.5 MHz | 15.80 | 10.11 | 4.50 |
| 3 kohm, 100 pF | 440 kHz | 15.77 | 10.08 | 4.53 |
| 10 kohm | 760 kHz | 15.89 | 10.19 | 4.52 |
| 10 kohm, 100 pF | 130 kHz | 15.88 | 10.17 | 4.51 |
| 30 kohm (about 21 pF of gate alone) | 250 kHz | 16.12 | 10.43 | 4.49 |
| 30 kohm, noiseless | 250 kHz | 15.72 | 10.04 | 4.49 |
| 30 kohm, 100 pF | 44 kHz | 16.07 | 10.38 | 4.46 |
| 100 kohm | 76 kHz | 16.97 | 11.23 | 4.47 |
| 100 kohm, 100 pF | 13 kHz | 16.49 | 10.81 | 4.38 |

The resistors are ideal ngspice resistors with thermal noise, and the capacitors ideal. The standard error of each mean is 0.01 to 0.09 ps. The noiseless 30 kohm shows that the filter itself gains nothing, and its resistor's noise costs 0.4 ps. The 30 kohm version also starts later in the transient described below: vbp and vbn came within 2 mV after 4.2 us and vref after 6.7 us.

## Start-up leaves no room for capacitance

The line slews on the bias's 10 uA. In a private transient of bias, DAC, filter and VCO at tt, with p1 held so that the ring does not run, ibias_vi was still 105 mV above its final value 1.28 us after en rose. The ring's bias lines vbp and vbn came within 2 mV of their final values after 3.8 us, and vref after 4.7 us. Capacitance added to the line or to vref lengthens this. On ibias_vi alone (to vdd, no resistor), 120 pF gave 15.61 ps and 240 pF 15.50 ps, and 45 pF more on vref gave 15.62 ps. 240 pF on the line and 45 pF on vref together gave 15.24 ps, but in the same transient ibias_vi was still 0.43 V from its final value after 8 us.

## What would move the row

A silent device or group, with the rest unchanged, bounds what any change to it can give. These are means as above.

| Silent (noiseless) | Jitter row (ps) |
|---|---|
| nothing | 15.74 |
| XMpv | 15.20 |
| the bias's ibias_vi output sink and its resistor | 15.29 |
| XMpvr | 15.47 |
| XMpv, the bias's ibias_vi sink and XMpvr | 14.13 |
| XMnd (nmos starving diode) | 14.06 |
| XMpd (pmos starving diode) | 15.31 |
| XMnf and XMnf2 (fixed share) | 15.38 |

The line's share can be cut with current rather than capacitance. With the bias's ibias_vi output at 40 uA (four output units) and XMpv four times wider, the line's voltage and the operating point at tt stay as they are, and the row fell to 15.13 ps (20 uA: 15.52 ps). The line also starts faster: in the transient above, vbp and vbn came within 2 mV after 2.25 us and vref after 2.9 us, against 3.8 and 4.7 us today. This needs a change to pll_bias as well as to XMpv and was neither drawn nor run at the other corners.

The model's vi_mirror key is a fit of white plus flicker over 10 kHz to 25 MHz, and its white part (370 Hz^2/Hz) is set above 5 MHz by the V-to-I's unfiltered devices, mostly XMnd, XMpd, the tail mirror XMnt with XMnt1, and XMnf2. About half of its flicker part comes from XMnd. A longer XMnd at the same vbn (2 um, 266 um wide) lowers its flicker but also its gm/I, which raises the gain from the V-to-I's current to vbn. The row then read 15.71 ps, with the bias's, DAC's and filter's shares up by 5 to 8%.
