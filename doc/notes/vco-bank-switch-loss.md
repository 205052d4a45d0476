# VCO: capacitor bank switches that load the ring

The first two banks of the ring failed in opposite ways. Both were seen in private ngspice runs of the VCO alone, fed by ideal bias currents with vctrl from a voltage source, before the bench existed.

The first bank hung each MIM capacitor from the ring node and grounded its bottom plate through an NMOS switch. With the switch open, the floating plate followed the ring swing below vss, the switch conducted in reverse every cycle, and the open capacitors still loaded the ring. All 32 bands spanned only 1.33:1 at tt, where about 3:1 was intended.

The second bank put a transmission gate in series with each capacitor. Its on resistance times the capacitor came to 0.4 of a stage delay, which makes every switched capacitor a lossy load. With that loss a starved ring stops swinging rail to rail and settles into a small oscillation around mid-supply at a higher frequency. At band 0 and tt the nodes decayed within 20 ns to a 0.68 to 0.99 V swing at 1.1 GHz, and at ss_hot band 16 ran at 1123 to 1239 MHz, faster than band 31. ring_out then barely crossed mid-supply.

The bank now grounds the bottom plate through an NMOS switch (0.8 um per unit of 18 fF, about 10 ps), and a small transmission gate of long devices ties the bottom plate to the ring node while the switch is open. The plate then never goes below vss, the switch stays off, and the closed path has no series loss. All bands swing rail to rail at tt, ss_hot and ff_cold (private runs at bands 0, 16 and 31), and the tuning bench covers 367 to 1333 MHz at tt (`signoff sim signoff/pll.toml tuning --corner tt`).
