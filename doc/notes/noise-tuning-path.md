# Noise of the tuning path and the ring at 800 MHz

The model's jitter row needs the frequency noise of the ring, split by source, as S_f(f) = white + flicker/f of the instantaneous frequency (one-sided, Hz^2/Hz, referred to 800 MHz). The noise bench (benches/model/noise.py, called by the model bench at tt) makes these figures from ngspice. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise, never a measured jitter.

## How the figures are made

All runs are schematic, at the corner that signoff hands the bench, one ngspice thread each.

1. Operating point. vctrl is read at DAC codes 0, 64, 128, 192 and 255 from operating points of bias, DAC and filter. The ring runs at code 128 in bands 31 and 15, and since the period is close to linear in the switched capacitance this picks the band. Codes 64, 128 and 192 in that band then give the code for 800 MHz by a parabola through the three frequencies.
2. Sensitivity. The ring runs at that code, then twice more with 2 uA drawn from vbp and from vbn. The three runs give df/dvbp and df/dvbn, the ring's frequency against the two starving gate voltages.
3. Tuning path. A .noise analysis of bias, DAC at the code, filter and VCO reads the output f = df/dvbp * v(vbp) + df/dvbn * v(vbn), which is the ring's frequency deviation in Hz. Each device's share is summed into its source: bias (the beta multiplier, its output diode and gate-line filter, and its three output sinks), vi_mirror (the V-to-I's pair, tails, reference resistor and its capacitor, fixed-current mirror and the starving mirrors), dac (every device of the DAC) and filter (its three resistors). The ring's own devices are left out here, since they sit at the ring's metastable point in a DC analysis.
4. The ring. One transient puts 30 kicks of 10 fC (an 8 ps current pulse) into p1, 4 periods apart, each a thirtieth of a period later in the cycle than the last. One least-squares fit of every ring_out edge to a common period, with an offset for each stretch between kicks, gives each kick's phase shift and so Gamma at 30 phases. At the same 30 phases p1, p2 and p3 are held at their voltages from an undisturbed cycle, and .noise reads the noise current into p1 from the ring's devices, with the capacitance at p1 from an AC analysis at 1 GHz. With q_max = C(p1) * vdd, the frequency noise of three alike stages is

   S_f,white = 3 * mean over the cycle of (Gamma^2 * S_i,white) / (4 pi^2 q_max^2)
   S_f,flicker = 3 * sum over devices of (mean over the cycle of Gamma * sqrt(K_i))^2 / (4 pi^2 q_max^2)

   where S_i,white and K_i (S_i = K_i/f) are fitted for each device at each phase. This is Hajimiri's formulation with the device noise following its bias over the cycle: Gamma_rms carries white noise and Gamma_dc carries flicker. Only Gamma/q_max enters S_f, so q_max is a normalisation for the printed Gamma.
5. Every spectrum is fitted with white + flicker/f over 10 kHz to 25 MHz, by least squares on the relative error.

The detector's input-referred noise is not simulated. The kT/C noise of a 5 fF sampling node (0.9 mV) over an input edge of about 50 ps from rail to rail (36 mV/ps, assumed rather than measured) is about 0.03 ps, and we give 0.2 ps to cover the divider's last stage and the retiming flop.

## Results at tt

From `signoff sim` of a command bench that runs noise.py alone, at tt (schematic, one core, 3.4 minutes of wall time). The operating point was band 10, code 139 (vctrl 0.908 V), 800.65 MHz. The ring's sensitivities were -1565 MHz/V to vbp and +3078 MHz/V to vbn. The band moved from 22 to 10 because the ring's stages were being redrawn in the same checkout (fixed loads and wire estimates removed, band 31 at 3.1 GHz at code 128), which is work on the ring and not on the tuning path.

| Source | White (Hz^2/Hz) | Flicker (Hz^3/Hz) | L(1 MHz), free-running (dBc/Hz) | Behind 2 MHz, first order (ps) | Second order (ps) | Share |
|---|---|---|---|---|---|---|
| ring | 106 | 9.14e7 | -100.1 | 2.8 | 1.7 | 10.0% |
| bias | 5.0 | 1.52e8 | -101.1 | 2.9 | 1.1 | 10.2% |
| vi_mirror | 687 | 7.06e8 | -91.6 | 7.6 | 4.4 | 72.2% |
| dac | 16.8 | 1.45e7 | -108.1 | 1.1 | 0.7 | 1.6% |
| filter | 153 | 4.32e6 | -101.1 | 2.2 | 1.8 | 6.0% |
| total | | | | 8.9 | 5.2 | |

The jitter columns are a hand estimate from the fitted keys, not the model: S_f/f^2 behind a high-pass at 2 MHz (first order, or second-order Butterworth), integrated from 10 kHz to 25 MHz at 800 MHz. The tuning path alone (every source but the ring) gives 8.4 ps first order and 4.9 ps second order from the fits, and 10.7 ps first order from its spectrum itself.

Before the repair the same bench gave, at band 22 and code 118:

| Source | White (Hz^2/Hz) | Flicker (Hz^3/Hz) | L(1 MHz), free-running (dBc/Hz) | Behind 2 MHz, first order (ps) | Second order (ps) | Share |
|---|---|---|---|---|---|---|
| ring | 116 | 9.79e7 | -99.7 | 2.9 | 1.8 | 0.5% |
| bias | 5647 | 1.23e10 | -80.5 | 28.4 | 14.5 | 51.4% |
| vi_mirror | 7988 | 9.64e9 | -80.5 | 27.2 | 15.4 | 47.1% |
| dac | 6.3 | 1.77e8 | -100.4 | 3.1 | 1.2 | 0.6% |
| filter | 182 | 4.39e6 | -100.3 | 2.4 | 1.9 | 0.4% |
| total | | | | 39.6 | 21.4 | |

The tuning path's rms jitter thus fell by about 4.7 times (39.5 to 8.4 ps, first order, fits), short of the eightfold cut that 5 ps would need. The model bench at tt on the same circuits (13.4 minutes, one core a worker) gives a jitter row of 19.1 ps, against 1258 ps before: vi_mirror 13.5 ps, ring 5.3, bias 5.1, filter 4.5, modulator 3.0, dac 2.5, reference 1.8 and detector 1.7 ps, each an estimate from these keys. The model's figures are about 1.8 times the first-order hand estimate for every source, and its bandwidth rows still read 0 and 0.22 MHz at tt, so the loop there suppresses less than an ideal 2 MHz loop.

The repair has four parts. The bias sinks are degenerated and fed from a gate line filtered at 1.7 kHz, which removes the core's flicker (bias-gate-filter.md has the filter and its bypass). The DAC's reference runs at 160 uA instead of 10 uA with 448 units, so the unit current and the DAC's span are unchanged. The V-to-I runs at twice its current with the starving mirror at 7:1, the nmos starving diode at eight times its current (1.75:1), the mirrors at 4 to 8 um length, and vref is filtered near 400 kHz by a capacitor. The sinks lost headroom to their degeneration at the fast hot crossing, so the degeneration is 0.25 V and the input diodes and fixed-share mirror are wider than first drawn, which cost about 0.5 ps. The ring's starving current moved by +3.5% at code 128 and its slope over the code by +2.6%, and vctrl at code 128 by -1.6% (operating points at tt, band 22), mostly because the tail mirror's 4 um output runs 7% above its 8 um input.

The noise that is left is the V-to-I's own, and no device gives over 23% (spectrum at tt): the nmos starving diode (xvco.xmnd, 22.9%), the filter's R2 (xlpf.xr2, 7.8%), the pmos starving diode (xvco.xmpd, 7.7%), the V-to-I's input diode (xvco.xmpv, 7.6%), the DAC's reference (xdac.xmref, 6.5%) and the vref mirror (xvco.xmpvr, 5.5%). The input diodes take the bias's 10 and 20 uA, so their share falls only if those currents rise. The diodes' noise reaches the ring unfiltered, so the next step is current: doubling the nmos starving diode's branch again (about 2.5 mW more) would take its share from 5.1 to about 3.6 ps. The starving diodes must keep the ring's channel lengths to match it.

In one attempt the bias filter sat ahead of the bias's output device, whose noise then reached both the DAC and vref. Above the vref pole that common noise no longer cancels in vctrl - vref, and the output device showed a peak near 1 MHz (6.1 ps). Moving the filter behind the output device removed it.

The bench also ran once at ss_hot through the same command bench (3.2 minutes, band 15, code 121, 800.72 MHz), which the model does not ask for. It gave bias 5.2 Hz^2/Hz and 4.84e7 Hz^3/Hz, vi_mirror 702 and 4.47e8, dac 6.3 and 1.59e7, filter 104 and 6.01e6, ring 140 and 8.45e7, with Gamma_rms 2.02: 7.1 ps first order from the tuning path (fits), against 30.9 ps from bias and vi_mirror before the repair. ff_cold was not run.

## Limits of the fit

The DAC's and filter's noise reach vctrl through the RC filter, and the bias lines roll off above about 20 MHz, so white + flicker/f fits them poorly: the worst relative error over the band was 55% (bias), 32% (vi_mirror), 92% (dac) and 149% (filter). Integrated as above, the spectra themselves give 44.7 ps where the fits give 39.6 ps. The block parameter file has room for white and flicker terms only, so the model sees the fitted form.

## Failures met on the way

- Without signoff's ngspice start-up file (ngbehavior=hsa among others) ngspice reads the kit's netlists differently, and the ring ran 7% fast at tt (band 31 at code 128, 1260 against 1178 MHz). The bench now refuses to run unless SPICE_USERINIT_DIR is set, as signoff sets it.
- With the DAC in the deck a ring transient costs about six times as much a time step, although the DAC only holds a static code. The ring runs therefore take vctrl from a source at the DAC's operating-point value, which moved the frequency by 0.02% in a comparison at tt. The divider's input is left off ring_out for the same reason (three times the run time for about 1 ppm of frequency).
- The whole pll_analog netlist took 18 s to find its operating point (gmin stepping through the divider and detector), so the tuning-path .noise uses bias, DAC, filter, VCO and output buffer alone.
- ngspice's per-device vectors in a .noise spectrum are root densities (V/rtHz), like the total, so they add as squares. A first reading that took them for powers did not add up to the total, and the bench now checks that the sum of its sources matches the total at every frequency.
- The first impulse-sensitivity run started its kicks 15 ns after the ring, while its period was still settling by about 4e-4. The shifts then depended on which edges were fitted by a few per cent. The kicks now start after 20 ns, and the fit has a term in the square of the edge number that takes up the rest.
