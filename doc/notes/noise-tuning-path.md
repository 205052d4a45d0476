# Noise of the tuning path and the ring at 800 MHz

The model's jitter row needs the frequency noise of the ring, split by source, as S_f(f) = white + flicker/f of the instantaneous frequency (one-sided, Hz^2/Hz, referred to 800 MHz). The noise bench (benches/model/noise.py, called by the model bench at tt) makes these figures from ngspice. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise, never a measured jitter.

## How the figures are made

All runs are schematic, at the corner that signoff hands the bench, one ngspice thread each.

1. Operating point. vctrl is read at DAC codes 0, 64, 128, 192 and 255 from operating points of bias, DAC and filter. The ring runs at code 128 in bands 31 and 15, and since the period is close to linear in the switched capacitance this picks the band. Codes 64, 128 and 192 in that band then give the code for 800 MHz by a parabola through the three frequencies.
2. Sensitivity. The ring runs at that code, then twice more with 2 uA drawn from vbp and from vbn. The three runs give df/dvbp and df/dvbn, the ring's frequency against the two starving gate voltages.
3. Tuning path. A .noise analysis of bias, DAC at the code, filter and VCO reads the output f = df/dvbp * v(vbp) + df/dvbn * v(vbn), which is the ring's frequency deviation in Hz. Each device's share is summed into its source: bias (the beta multiplier and its three output sinks), vi_mirror (the V-to-I's pair, tails, reference resistor, fixed-current mirror and the 14:1 starving mirror), dac (every device of the DAC) and filter (its three resistors). The ring's own devices are left out here, since they sit at the ring's metastable point in a DC analysis.
4. The ring. One transient puts 30 kicks of 10 fC (an 8 ps current pulse) into p1, 4 periods apart, each a thirtieth of a period later in the cycle than the last. One least-squares fit of every ring_out edge to a common period, with an offset for each stretch between kicks, gives each kick's phase shift and so Gamma at 30 phases. At the same 30 phases p1, p2 and p3 are held at their voltages from an undisturbed cycle, and .noise reads the noise current into p1 from the ring's devices, with the capacitance at p1 from an AC analysis at 1 GHz. With q_max = C(p1) * vdd, the frequency noise of three alike stages is

   S_f,white = 3 * mean over the cycle of (Gamma^2 * S_i,white) / (4 pi^2 q_max^2)
   S_f,flicker = 3 * sum over devices of (mean over the cycle of Gamma * sqrt(K_i))^2 / (4 pi^2 q_max^2)

   where S_i,white and K_i (S_i = K_i/f) are fitted for each device at each phase. This is Hajimiri's formulation with the device noise following its bias over the cycle: Gamma_rms carries white noise and Gamma_dc carries flicker. Only Gamma/q_max enters S_f, so q_max is a normalisation for the printed Gamma.
5. Every spectrum is fitted with white + flicker/f over 10 kHz to 25 MHz, by least squares on the relative error.

The detector's input-referred noise is not simulated. The kT/C noise of a 5 fF sampling node (0.9 mV) over an input edge of about 50 ps from rail to rail (36 mV/ps, assumed rather than measured) is about 0.03 ps, and we give 0.2 ps to cover the divider's last stage and the retiming flop.

## Results at tt

From `signoff sim` of a command bench that runs noise.py alone, at tt (schematic, one core, 2.0 minutes of wall time; a second run gave the same figures to every printed digit). The operating point was band 22, code 118 (vctrl 0.898 V), 800.92 MHz. The ring's sensitivities were -1455 MHz/V to vbp and +3347 MHz/V to vbn.

| Source | White (Hz^2/Hz) | Flicker (Hz^3/Hz) | L(1 MHz), free-running (dBc/Hz) | Jitter behind 2 MHz (ps) | Share |
|---|---|---|---|---|---|
| ring | 116 | 9.79e7 | -99.7 | 2.9 | 0.5% |
| bias | 5647 | 1.23e10 | -80.5 | 28.4 | 51.4% |
| vi_mirror | 7988 | 9.64e9 | -80.5 | 27.2 | 47.1% |
| dac | 6.3 | 1.77e8 | -100.4 | 3.1 | 0.6% |
| filter | 182 | 4.39e6 | -100.3 | 2.4 | 0.4% |
| total | | | -77.4 | 39.6 | |

The last two columns are a hand estimate from the fitted keys, not the model: S_f/f^2 behind a first-order high-pass at 2 MHz, integrated from 10 kHz to 25 MHz at 800 MHz. A second-order high-pass at the same corner gives 17.4 ps. The model's jitter row replaces both once it runs with these keys.

The ring itself is quiet. The impulse sensitivity gave Gamma_rms = 1.60, Gamma_dc = -0.105 and q_max = 1091 fC (606 fF at p1 times 1.8 V), and the edge fit left 52 fs rms against kick shifts of about 3 ps rms. Gamma_rms is high for a ring because the starved nodes spend most of the cycle in transition, so a kick moves an edge at almost every phase.

The tuning path is not. At 1 MHz its frequency noise is 0.30 ppm/rtHz, -75.5 dBc/Hz from the spectrum itself, and no device gives over 16%: the bias core's nmos diode (xbias.xmn1, 15.7%), the bias sink for the DAC (xbias.xo_dac, 13.0%) and for the V-to-I (xbias.xo_vi, 10.6%), the V-to-I's starving diode (xvco.xmnd, 11.0%) and its fixed-current diode (xvco.xmnf, 10.3%). Flicker leads below 1 to 2 MHz. This is the case of the design review's finding A1 (21 to 40 ps behind a 2 MHz loop, before the ring), and it stands in the circuits as they are. Both hand estimates are over the specification's 15 ps from the tuning path alone.

The bench also ran once at ss_hot through the same command bench (2.2 minutes, band 24, code 106, 801.12 MHz), which the model does not ask for. It gave bias 3666 Hz^2/Hz and 7.56e9 Hz^3/Hz, vi_mirror 6120 and 5.13e9, ring 92 and 5.74e7, with Gamma_rms 1.60, so the tuning path leads there too. ff_cold was not run.

## Limits of the fit

The DAC's and filter's noise reach vctrl through the RC filter, and the bias lines roll off above about 20 MHz, so white + flicker/f fits them poorly: the worst relative error over the band was 55% (bias), 32% (vi_mirror), 92% (dac) and 149% (filter). Integrated as above, the spectra themselves give 44.7 ps where the fits give 39.6 ps. The block parameter file has room for white and flicker terms only, so the model sees the fitted form.

## Failures met on the way

- Without signoff's ngspice start-up file (ngbehavior=hsa among others) ngspice reads the kit's netlists differently, and the ring ran 7% fast at tt (band 31 at code 128, 1260 against 1178 MHz). The bench now refuses to run unless SPICE_USERINIT_DIR is set, as signoff sets it.
- With the DAC in the deck a ring transient costs about six times as much a time step, although the DAC only holds a static code. The ring runs therefore take vctrl from a source at the DAC's operating-point value, which moved the frequency by 0.02% in a comparison at tt. The divider's input is left off ring_out for the same reason (three times the run time for about 1 ppm of frequency).
- The whole pll_analog netlist took 18 s to find its operating point (gmin stepping through the divider and detector), so the tuning-path .noise uses bias, DAC, filter, VCO and output buffer alone.
- ngspice's per-device vectors in a .noise spectrum are root densities (V/rtHz), like the total, so they add as squares. A first reading that took them for powers did not add up to the total, and the bench now checks that the sum of its sources matches the total at every frequency.
- The first impulse-sensitivity run started its kicks 15 ns after the ring, while its period was still settling by about 4e-4. The shifts then depended on which edges were fitted by a few per cent. The kicks now start after 20 ns, and the fit has a term in the square of the edge number that takes up the rest.
