# Mismatch in the merged VCO netlist

The kit draws mismatch on a transistor's threshold alone, once for each instance, with a spread that falls with the
square root of the gate area. `m` multiplies the device but is never seen by that spread. So one instance with
m = N gives all N fingers the same draw, with the spread of a single finger. That is sqrt(N) times the spread of the N
fingers that Magic extracts. The merged netlist of pll_vco (`tools/merge_parallel.py`) is therefore wrong for a
mismatch run, and the duty bench must not use it as it stands.

## Where the kit puts it

signoff loads the continuous models from `sky130A/libs.tech/combined` and takes the `_mm` section of
`sky130.lib.spice`, which sets `MC_MM_SWITCH=1`. In `continuous/models_fet.spice`, each of
`sky130_fd_pr__nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` and `pfet_01v8_lvt` is a subcircuit with the parameter
`mult=1`, and the threshold shift of its one device is

    delvto = ... + sw_mm_vth0_<device>*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)

For nfet_01v8 the same term sits inside `swx_vth` and is then scaled by the size factors
`(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`, which gives a 1 x 0.15 um device 2.4 times its area's
spread. The coefficients are in `continuous/models_global.spice`:

| Device | sw_mm_vth0 (V um) |
|---|---|
| nfet_01v8 | 3.356e-3 |
| nfet_01v8_lvt | 5.456e-3 |
| pfet_01v8 | 5.856e-3 |
| pfet_01v8_lvt | 1.089e-2 |

The `deltox` and `mulu0` mismatch lines are commented out. `nf` does not appear in the term, and `w` is the total
width of all fingers, so a schematic device such as `w=360 l=0.35 nf=72` draws the spread of its whole area. `mult`
appears only in the mismatch terms: the device line carries no `m={mult}`. The MIM capacitor does the same in
`continuous/models_capacitors.spice`, where `carea` has `sw_mm_cmim/sqrt(wc*lc*mult)`. The binned models under
`libs.tech/ngspice` (for example `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__ss.pm3.spice`, which
`corners/ss.spice` includes) put the term on vth0, toxe and voff, each `AGAUSS(0,1.0,1)*(slope/sqrt(l*w*mult))`,
with the same result.

That is why our schematics write `mult=N m=N` on arrayed devices (the band capacitors and `Xcref` in pll_vco, the
bias outputs, the DAC cells). The merge writes `m=N` alone.

## Check

One operating point at ss_mm, 125 C, with 150 copies of each arrangement side by side in one deck (nfet_01v8
w=5 l=0.3 at vgs 0.9 V, pfet_01v8_lvt w=5 l=0.35 near its threshold, the finger sizes of the drawn ring):

| Arrangement | Spread of the drain current (1 sigma) |
|---|---|
| nfet, one finger | 1.95% |
| nfet, four separate fingers | 1.11% |
| nfet, one instance with m=4 | 1.86% |
| nfet, one instance with mult=4 m=4 | 0.99% |
| pfet_01v8_lvt, four separate fingers | 6.90% |
| pfet_01v8_lvt, one instance with m=4 | 14.38% |

Each instance gets its own draw (four separate fingers give half a finger's spread), and m=4 gives a single
finger's spread. The merged pll_vco has groups of up to m=94 (the V-to-I tails) and m=70 (each stage's starving
pmos), whose thresholds then spread 9.7 and 8.4 times too far.

## What it does to the duty bench

Bench duty at ss_hot, ten samples with seeds 1 to 10, on three netlists of the same extraction (`signoff sim ...
duty --corner ss_hot -j 1`, pll_vco extracted, the other blocks schematic). The draws are not paired across the rows,
because each netlist has its own number of instances.

| pll_vco netlist | Duty, ten samples | Sigma of the duty | Sigma of vctrl at 1000 MHz |
|---|---|---|---|
| merged, m only | 39.80 to 49.25% | 3.01% | 20.2 mV |
| Magic's own, every finger apart | 40.91 to 47.93% | 2.12% | 5.6 mV |
| merged, with mult=N beside m=N | 41.34 to 46.89% | 1.89% | 3.6 mV |

The merged netlist puts between three and four times the spread on the ring's tuning voltage and 40% more on the
duty. With `mult` written beside `m` it comes out near Magic's netlist, as the check above predicts. Ten samples
cannot resolve the remaining difference, since a sigma from ten samples is itself uncertain by about a quarter.
It runs at the merged netlist's speed: the ten samples took 2.4 CPU minutes on the merged netlist and 9.6 on
Magic's. Without mismatch the merged netlist and Magic's both give 45.027% at 1000.2 MHz.

## Which netlist the duty bench simulates

signoff takes a cell's netlist from its `[[cell]]` entry once for the whole configuration, so a bench cannot have
its own. Naming Magic's netlist there would put it under every bench, with the four times longer ring runs that the
merge was made to remove. The merge therefore writes `mult` beside `m` (`tools/merge_parallel.py`), and the duty
bench simulates the merged netlist like every other bench. A tuning run at tt on the netlist with `mult` gave the
same band_low, band_high and band_overlap as CI on commit 712f0b2 to the last printed digit, since the models read
`mult` only in their mismatch terms.
