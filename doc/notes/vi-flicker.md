# V-to-I and starving mirror: noise into the ring

The V-to-I turns vctrl - vref into a current through a degenerated nmos pair. That current and a fixed share go into the pmos diode XMpd (vbp), and XMpn copies it into the nmos diode XMnd (vbn). The ring's starving devices sit on vbp and vbn with no filter between, so every relative fluctuation of the diode currents reaches the ring's frequency within the loop's band. The model's jitter row at tt read 20.2 ps against the specification's 15 ps, with the V-to-I alone at 14.5 ps (bench model at tt on the extracted VCO, run of 02:21 UTC on 2026-12-21). Its fitted frequency noise was 8.6e8 Hz^3/Hz of flicker and 787 Hz^2/Hz of white, which cross near 1 MHz, right at the loop's bandwidth.

## Cause

XMnd was 80/0.3 at 1.6 mA. Its gate-referred flicker falls with gate area, and 24 um^2 was the smallest area in the path, so it gave a third of the tuning path's frequency noise at 100 kHz. The rest was spread over XMpd (40/0.35), the vref and tail mirrors, and the white noise of the tails and the fixed share.

A longer diode is the usual fix, but here it must hold the ring's gate voltage at the same current, and the threshold moves with length in opposite directions for the two types (tt, at the diodes' bias):

| Length (um) | nfet_01v8 Vth (V) | nfet gm/Id (1/V) | pfet_01v8_lvt Vth (V) | pfet gm/Id (1/V) |
|---|---|---|---|---|
| 0.3 / 0.35 | 0.646 | 8.5 | 0.348 | 5.7 |
| 0.5 | 0.623 | 7.8 | 0.426 | 7.7 |
| 1.0 | 0.587 | 7.0 | 0.471 | 9.4 |

A long XMnd therefore runs at a lower gm/Id. That matters because the upstream noise (XMpd's relative current fluctuation, copied by XMpn) becomes a voltage on vbn through 1/gm of XMnd, so it grows by the square of the gm/Id ratio. At 2 um (XMnd 280/2) the diode's own noise fell about nine times at 100 kHz, yet the path gained less than at 1 um. A longer XMpd goes the other way: its higher gm/Id scales the V-to-I's noise on vbp down.

The jitter row is about as sensitive to the V-to-I's white noise as to its flicker. With the loop model's generators alone (the jitter row of `pll_model rows` on the 02:21 blocks file, V-to-I keys scaled), removing the flicker entirely gave 14.9 ps, and halving the white with a quarter of the flicker gave 14.6 ps. So the white noise of the tails and the fixed share had to come down too, and the plain way was current: at a fixed gm/Id, the relative white noise of a mirror falls as 1/I.

## Change

| Device | Before | After | Why |
|---|---|---|---|
| XMnd | 80/0.3, nf 16 | 164/1, nf 16 | 6.8 times the area at the same vbn |
| XMpd | 40/0.35, nf 8 | 320/0.5, nf 32 | three times the current, higher gm/Id |
| XMpn | 160/0.35, nf 32 | 450/0.5, nf 45 | same length as XMpd, XMnd at 1.62 mA |
| XMpvt | 320/4 | 960/4 | tails at 600 uA |
| XMnt, XMnt1, XMnt2 | 128/4 | 384/4 | tails at 600 uA |
| XMi1, XMi2 | 120/0.5 | 200/0.18 | three times the current, same gate load on vctrl |
| Xrs | w 2.82 (1.2 kohm) | w 8.46 (400 ohm) | same tuning range at three times the current |
| XMpf | 128/4 | 384/4 | fixed share at 470 uA |
| XMnf, XMnf2 | 64/8 | 192/8 | fixed share at 470 uA |

The ring, the bank, the reference mirror and the bias are unchanged.

The pair's gate is part of the filter. Its second section has only 0.37 pF of MIM at vctrl, and the first try with the pair scaled to 360/0.5 pulled the filter's first pole from 6.0 to 4.1 MHz (bench model at tt) and broke cold start at N = 20 (41.9 us). At 200/0.18 the filter's response from the DAC output is back to its first cut (-3 dB at 6.03 MHz against 6.02 MHz, an ac run of the tuning path's schematic at tt). The price is 27 mV less headroom for the tails at s1 (0.255 V against 0.282 V at code 128), so at code 0 the active tail runs at 89% of its mate's current against 94% before. We also tried XMpv and XMpvr at 16 um. Their share at 100 kHz did not move, because it is the white noise of the 10 uA input diode behind the 400 kHz vref pole, so they stayed at 8 um. Doubling ibias_vi took about 0.2 ps off the jitter row with the same generators, but it changes a bias output and the benches that stand in for it, so it was left out.

## Results

Tuning path .noise at tt, share of the frequency noise by device (schematic pll_vco without wire loads, band 22, code 101, our own runs of the noise bench's deck):

| Device | Before, 100 kHz / 1 MHz | After, 100 kHz / 1 MHz |
|---|---|---|
| XMnd | 33.8% / 16.7% | 15.0% / 8.0% |
| XMpv | 10.2% / 8.3% | 16.1% / 4.4% |
| XMpd | 9.7% / 5.8% | 3.0% / 2.5% |
| XMpvr | 8.1% / 5.3% | 13.5% / 8.3% |
| bias Xo_vi and Xr_vi | 11.2% / 6.2% | 17.6% / 3.4% |
| total at 800 MHz | 1.54e4 / 4630 Hz^2/Hz | 9270 / 2860 Hz^2/Hz |

The V-to-I's fitted noise and the jitter row at the noise bench's operating point (extracted pll_vco, bench model at tt, `signoff sim signoff/pll.toml model --corner tt`; an estimate from .noise and the ring's impulse sensitivity function):

| | Before (run of 02:21) | After (run of 03:43, build/vti/model-tt) |
|---|---|---|
| operating point | band 22, code 101 | band 23, 800.1 MHz |
| V-to-I flicker | 8.60e8 Hz^3/Hz | 3.63e8 Hz^3/Hz |
| V-to-I white | 787 Hz^2/Hz | 371 Hz^2/Hz |
| bias flicker | 1.74e8 Hz^3/Hz | 1.25e8 Hz^3/Hz |
| jitter, 10 kHz to 25 MHz | 20.2 ps | 15.8 ps |
| share of V-to-I, ring, bias, filter | 14.5, 5.8, 5.3, 3.9 ps | 10.0, 6.0, 4.6, 4.0 ps |
| share of modulator, DAC, reference, detector | 2.8, 2.5, 1.9, 1.8 ps | 2.9, 2.4, 1.6, 1.4 ps |
| filter poles | 6.02, 12.64 MHz | 5.44, 12.40 MHz |
| cold start | 12.5 us | 12.5 us |
| ring change at code 128 over +40 K / -40 K | +0.49% / -0.55% (band 21) | -0.55% / -0.66% (band 14) |

The V-to-I's flicker fell 2.4 times in power and its white 2.1 times, short of the fourfold cut in flicker we aimed at, and the jitter row stays 0.8 ps over the specification's 15 ps. The first pole of the filter fell about 10% most likely because the vctrl track from the port at the left edge now runs about 1000 um further along the longer row to the pair (not checked by a separate run).

The tuning bench on the extracted ring keeps band cover everywhere (`signoff sim signoff/pll.toml tuning`, one corner each):

| Point | band_low (MHz) | band_high (MHz) | overlap | before |
|---|---|---|---|---|
| tt | 324.1 | 1365.3 | 73.4% | 346.9, 1374.5, 66.8% |
| ss_hot | 224.7 | 1041.3 | 69.1% | 249.0, 1077.2, 63.0% |
| ff_cold | 466.2 | 1871.7 | 77.3% | 506.1, over 1240 |
| ss, -40 C, 1.71 V | 220.0 | 1034.5 | 77.8% | 243.2, 1076.1, 70.9% |
| ff, 125 C, 1.71 V | 431.0 | 1534.7 | 64.3% | |

The top band at ss_hot now clears 1000 MHz by 4.1%, against 7.7% before. The VCO's own row (`signoff run signoff/vco.toml`, ideal bias currents) gives a cover margin of 22.3%, 9.7% and 18.9% at tt, ss_hot and ff_cold, against 24.9%, 13.7% and 12.8% before.

The tuning path stays fast. An ac run from vctrl to vbp and vbn (schematic pll_vco, ring held at its DC point, tt, band 22) puts the -3 dB points at 1.39 GHz and 0.65 GHz, against 0.13 GHz for both before, because XMpd now has four times the transconductance. Either is far above the loop's 2 MHz and the filter's 8 and 16 MHz poles.

## Cost

The VCO draws 7.85 mA at 1011 MHz against 6.01 mA before (tuning bench at tt, extracted), about 3.3 mW more, so analog power should come to about 17 mW against the specification's 22 mW. The loop bench, which measures it, was not run. The drawn row grows from 1703 um to 2730 um, and the cell to 3.31e5 um^2 (Magic, `signoff run signoff/vco.toml`).
