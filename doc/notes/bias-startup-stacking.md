# Bias start-up stuck at the slow cold crossing

## What failed

The first start-up branch of pll_bias held the core at a false operating point at ss, 1.71 V, -40 C (the slow and cold crossing). The outputs settled at about 0.2 uA instead of 6.4 uA and stayed there, with the start-up node still high. The same schematic started cleanly at tt, ss_hot and ff_cold, so the three signoff corners alone would not have shown it.

It was seen in a private ngspice run of the schematic with a 200 ns supply ramp and a diode-connected pmos on each output, 2 us long, with the kit's ss models, high resistors and capacitors, 1.71 V and -40 C.

## Cause

The injection device ran from pg (the pmos diode's gate) to ng (the nmos diode's gate). While it conducted, it put the pmos diode and the nmos diode in series across the supply. At ss and -40 C the two gate-source voltages add up to about 1.8 V, which is more than 1.71 V, so the series path could not carry enough current to lift ng, and the detector never saw enough core current to end the injection. The first detector was also a short-channel nmos (0.5 um), whose threshold does not track the core's 4 um devices. Replacing the detector alone did not free the core.

## Fix

The injection now pulls pg straight to vss, which turns the pmos mirror on without any diode stack. The detector is now a copy of the output unit (8/4), so it sinks a fixed share of the core current at every corner and turns the injection off once the core carries 4 to 8% of its nominal current (the pull-up gives 0.4 to 0.8 uA against a 10 uA unit). With both changes, the core starts at all five points (tt, ss_hot, ff_cold and both crossings) from 10 ns, 200 ns and 20 us ramps and after en is toggled, and the injection device leaks at most 16 pA once the core runs (fast hot crossing, schematic).
