# VCO: fixed share on its own starving devices

In the first drawn VCO the tuning diodes XMpd and XMnd carried the whole ring current, the fixed 470 uA share as well as the V-to-I's tuning current, so their flicker and the V-to-I's noise reached the ring in full. The model's jitter row read 16.81 ps at tt, with the V-to-I's share at 10.0 ps, and the fine range of a band was about 36% of its frequency where about 19% is needed (band residual, a 5% supply step and 40 K of drift after lock).

## Design

Each stage now has two pmos and two nmos starving devices in parallel, two to three in width.

| Line | Devices in each stage | Gate from | Noise reaching the ring |
|---|---|---|---|
| vbp, vbn | XMps, XMns (tuning) | XMpd and XMnd, which carry the V-to-I's current alone | scaled by the tuning share, about 40% |
| vbpf, vbnf | XMpsf, XMnsf (fixed) | 240 uA diodes XMpfd and XMnfd at the ring's lengths, through 8 Mohm of xhigh poly into about 20 pF | filtered near 1 kHz |

The filters take about 1 ms to settle, so a bypass in the cell (copied from the bias's gate-line filter) shorts the resistors until dly rises, about 4 us after current first flows in the fixed share. idle holds dly low while the bias is off, so every start is bypassed. No port was added.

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

Bottom plates in band 31 load the ring about as much as its nodes' own wiring, and a wider switch grounds the plates better in band 0 but adds junction to them in band 31. Shrinking the inverters slows the ring. The kept sizes cost power: the VCO draws about 15 mW at tt in band 16 against 11.3 mW with the first sizes.

## Figures

Schematic with the drawn wiring written in as capacitors to ground (a private copy, estimates only), the tuning bench at each corner:

FIGURES_TUNING

The model's jitter row at tt (`pll_model rows --seeds 8 --jitter` on a block file that bench model wrote from the same private copy; an estimate from .noise of the tuning path and the ring's impulse sensitivity):

| Run | jitter_ps | ring | V-to-I | filter | bias | modulator | DAC |
|---|---|---|---|---|---|---|---|
| first drawn VCO (CI, commit c63fb21) | 16.81 | 6.1 | 10.0 | 5.0 | 5.7 | 3.65 | 3.0 |
| first sizes, 25 fF on each ring node, 1-code step | 10.16 | 5.36 | 4.88 | 3.49 | 2.87 | 2.65 | 2.13 |
| same, 2-code step | 11.07 | 5.57 | 5.06 | 3.62 | 2.99 | 5.05 | 2.22 |
FIGURES_JITTER

N·KT at N = 16 fell from about 28 ps to 16.0 ps with the narrower fine range. The filter's poles in those runs were 10.4 and 22.5 MHz, because the schematic has none of the vctrl track's capacitance.
