# VCO: fixed share on its own starving devices

In the first drawn VCO the tuning diodes XMpd and XMnd carried the whole ring current, the fixed 470 uA share as well as the V-to-I's tuning current, so their flicker and the V-to-I's noise reached the ring in full. The model's jitter row read 16.81 ps at tt, with the V-to-I's share at 10.0 ps, and the fine range of a band was about 36% of its frequency where about 19% is needed (band residual, a 5% supply step and 40 K of drift after lock).

## Design

Each stage now has two pmos and two nmos starving devices in parallel, two to three in width.

| Line | Devices in each stage | Gate from | Noise reaching the ring |
|---|---|---|---|
| vbp, vbn | XMps, XMns (tuning) | XMpd and XMnd, which carry the V-to-I's current alone | scaled by the tuning share, about 40% |
| vbpf, vbnf | XMpsf, XMnsf (fixed) | 240 uA diodes XMpfd and XMnfd at the ring's lengths, through 8 Mohm of xhigh poly into about 20 pF | filtered near 1 kHz |

The filters take about 1 ms to settle, so a bypass in the cell (after the bias's gate-line filter) shorts the resistors until dly rises, 3.8 us after the supply ramp at tt. dly is charged by two long pmos from the moment current flows in the fixed share, and idle holds it low while the bias is off, so every start is bypassed. No port was added.

## xhigh poly and far operating points

The first cut charged dly through 700 um of xhigh poly and split each filter resistor into two such devices. At the slow crossing and at ff_cold the tuning bench then printed ngspice errors ("out of range for ^" in the filter resistor's body) in about one run in ten, and once aborted on a timestep too small at xvco.idle after an operating point had put dly at 9372 V. The kit's xhigh model grows with the voltage across it, so a node held by it alone has a second, far solution. dly is now charged by two long pmos, each filter resistor is one device, and every bypass switch has both types, so each of these nodes has a junction to either rail.

vref's filter got the same bypass. Most of its 400 kHz pole's resistance is now Rvf (46 kohm of xhigh poly) ahead of a third of the former capacitor, so vref follows the mirror three times faster while Rvf is shorted. Rref is seven segments of R0's form (w 1.41, l 13.1), so the drawn resistor is the simulated one and vref tracks R0. XMpvr (126/8) is trimmed so that vctrl - vref reads near 0 at code 128 against the DAC and bias as simulated. Rs is two equal segments of 209 ohm. The tails are 576/3 (from 384/4). At code 0 s1 sits at 0.16 V at tt but 0.07 V at ff_cold, where the pair is fully switched and the active tail is in triode (private quick runs, ideal bias currents).

The bank is 31 equal unit cells a stage (MIM 4.85 um, 1.6 um switch and two keepers each), so the period steps evenly from band to band.

## Sizes against the drawn wiring

The first sizes were set on the schematic with 25 fF on each ring node. The first drawing of them (layout branch at 8ceab38, extracted) carries 185 to 211 fF on p1 to p3 and 37 to 134 fF on each bottom plate. That put band 31 at code 255 at 762 MHz at the slow crossing (ss, -40 C, 1.71 V) and band 0 at code 0 at 528 MHz at the fast crossing (ff, 125 C, 1.71 V), against 1100 and 540 MHz wanted (private quick runs of that extraction, four points each).

| Written into that extraction | Band 31, code 255, slow crossing (MHz) | Band 0, code 0, fast crossing (MHz) |
|---|---|---|
| as drawn | 762 | 528 |
| starving devices x1.6 | 1076 | |
| x1.6, inverters x0.75 | 1022 | |
| x1.6, units x1.3 | 1038 | 553 |
| x1.6, units x1.5 | 1021 | 449 |
| x1.75, units x1.5, switches x2.25 | 1063 | 427 |
| x1.9, units x1.35, switches x1.3 | 1147 | 565 |
| x2.0, units x1.4, switches x2.0 (kept) | 1165 | 524 |

Bottom plates in band 31 load the ring about as much as its nodes' own wiring, and a wider switch grounds the plates better in band 0 but adds junction to them in band 31. Shrinking the inverters slows the ring. The kept sizes cost power: the whole cell draws 7.89 mA at 1005 MHz at tt (tuning bench below), against 5.95 mA with the first sizes.

## Figures

Schematic with the drawn wiring written in as capacitors to ground (a private copy with 110 fF on each ring node, 95 to 26 fF on the bottom plates and the bias lines' extracted figures, estimates only), the tuning bench at each corner (`signoff sim` of bench tuning on a copy of signoff/pll.toml that names that copy):

FIGURES_TUNING

The private copy runs band 31 at the slow crossing about 6% slower than the extraction with the kept sizes written in (1090 against 1165 MHz), and its bottom-plate figures do not scale with the bits, which is what the drawing gives today. That is why its step ratio reads 2.2: per unit, the sixteen-unit bit switches more capacitance than the one-unit bit, whose single plate carries a track of 37 fF. The step row holds only if each bit's bottom-plate wiring scales with its unit count.

The model's jitter row at tt (`pll_model rows --seeds 8 --jitter` on a block file that bench model wrote from the same private copy; an estimate from .noise of the tuning path and the ring's impulse sensitivity):

| Run | jitter_ps | ring | V-to-I | filter | bias | modulator | DAC |
|---|---|---|---|---|---|---|---|
| first drawn VCO (CI, commit c63fb21) | 16.81 | 6.1 | 10.0 | 5.0 | 5.7 | 3.65 | 3.0 |
| first sizes, 25 fF on each ring node, 1-code step | 10.16 | 5.36 | 4.88 | 3.49 | 2.87 | 2.65 | 2.13 |
| same, 2-code step | 11.07 | 5.57 | 5.06 | 3.62 | 2.99 | 5.05 | 2.22 |
| starving devices x2, one to two, drawn wiring written in | 7.03 | 3.43 | 3.55 | 2.59 | 2.11 | 1.66 | 1.45 |
| kept sizes (two to three), drawn wiring written in | 7.99 | 3.42 | 4.31 | 2.91 | 2.58 | 1.93 | 1.65 |
| same, 2-code step | 8.39 | 3.44 | 4.33 | 2.95 | 2.58 | 3.62 | 1.68 |

N·KT at N = 16 fell from about 28 ps to 16.0 ps with the first sizes and 13.2 ps with the kept ones. The filter's poles read 10.4 and 22.5 MHz with the first sizes, where the schematic had none of the vctrl track's capacitance, and 8.68 and 18.73 MHz with 150 fF written in on vctrl. With the kept sizes the same run gives a bandwidth of 1.95 MHz, cold start in 12.45 us, no loss in temp_hold, and gain_settling 1199 us, unmet as before.
