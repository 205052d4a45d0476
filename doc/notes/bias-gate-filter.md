# Bias gate-line filter and its bypass

pll_bias now feeds its three sinks from a filtered gate line. The core's pmos gate pg drives the output diode, a degenerated nmos diode of 160 uA, whose gate nd is filtered by 4.7 Mohm of res_xhigh_po and about 25 pF of lvt nmos capacitance into ndf, which drives the degenerated sinks. The pole sits at 1.7 kHz (AC analysis at tt). A transmission gate shorts the resistor until about 3 us after the output diode has come up. Four things went wrong on the way there.

## A pole near 100 kHz adds noise

The first plan filtered the bias lines near 100 kHz. Worked through with numbers, such a filter adds more noise than it removes. Its resistor's thermal noise passes unfiltered below the pole, and integrated over the pole it is kT/C. With 10 pF that is 20 uV rms on a gate whose current moves 20%/V, so about 400 ppm rms spread up to 100 kHz, or 1 ppm/rtHz, where the whole tuning path may have about 0.05 ppm/rtHz for 5 ps. The loop weights every frequency below 2 MHz alike, so moving the pole from 100 kHz to 1 kHz does not change the kT/C total but puts it below the 10 kHz start of the jitter band, where the filter's own noise falls as 1/f^2.

We therefore use a pole near 1.7 kHz. In the noise bench's .noise run at tt the filter's resistor and capacitor give 0.01 ps each and the core's five devices 0.6 ps together (first-order 2 MHz high-pass, 10 kHz to 25 MHz, 800 MHz). In an earlier variant with the resistor shorted, the core's devices gave about 25 ps.

## The filter capacitor slowed the core's start

The capacitor first hung on a filtered copy of pg, with the bypass switch from pg. The core's start-up then had to pull 24 pF down with it, and bias_startup grew from 0.19 to 0.64 us at tt and to 1.00 us at ss_hot (bias bench). A replica of pg outside the core's loop (40 uA) took the load off the core but was slew limited (0.65 us at ss_hot). The fix was to move the filter behind the output diode, so the core sees only the diode's pmos, and the capacitor is charged by the 160 uA diode.

## An nmos bypass switch does not conduct at nd

nd sat at 1.05 to 1.25 V, with the diode's source 0.35 V up on its resistor. (The drop is 0.25 V now, for the sinks' headroom at the fast hot crossing, and nd is near 1.05 V at tt.) A plain nmos switch with its gate at vdd then has little overdrive, and a pmos switch with its well on vdd loses as much to the body effect. At the slow cold crossing (ss, -40 C, 1.71 V) the outputs reached only 57% of their value in 5 us. The switch is now a transmission gate of lvt devices whose pmos has its own well on nd. All five points now start in 0.24 to 0.48 us (bias bench at tt, ss_hot and ff_cold with their crossings, on the final circuit): 0.34 us at tt, 0.48 us at ss_hot, 0.24 us at ff_cold, 0.42 us at ss/-40 C/1.71 V and 0.35 us at ff/125 C/1.71 V, against 0.11 to 0.28 us before the filter.

## Release during a slow supply ramp

A delay from en alone releases the filter too early when en is tied to a slowly rising supply, because en is then high before the core can run. The timer is now held reset until the output diode conducts (node idle), which makes 10 ns and 200 ns ramps and toggling en come out within 0.1% of the operating point at every point. A 20 us ramp with en tied to the supply still releases while the supply is at about 1.3 V, and the outputs then start 25 to 60% low and recover with the filter's time constant (about 100 us). The sequencer raises bias_en only once the logic runs, so the supply is up by then, but a bench or a use with en tied to a slow supply will see this. These checks were run with a private deck (loads as in the bias bench, the five points), not by a bench of the project.

## Not adopted: a resistor across the core's diode

For the temperature drift we tried a resistor from ng to vss, hoping to add a current that falls with temperature. In the beta multiplier it instead lowers the current and steepens its rise (at tt, 130 um of 0.35 um res_high_po gave 5.0 uA at -40 C and 10.0 uA at 125 C against 7.8 and 11.7 without it), and at some lengths the current jumped between two operating points along the temperature sweep. The drift is still open.
