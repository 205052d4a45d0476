# A temperature fault in the bias that the loop rides out

We tried a planted circuit fault for a model row that costs only two corners of bench model: temp_hold runs
at tt and ss_hot. The patch drew the resistor of pll_bias's falling share in P+ poly (res_xhigh_po, w 0.35,
l 4.9, about the n+ diffusion's 36 kOhm at 27 C). Poly falls with temperature where the diffusion rises, so the
share rises with temperature instead of falling about 0.22 %/K.

Bench model at tt on a patched copy (design run, extracted pll_vco) gave temp_hold 0. The drift cases moved
the lock code from 142.6 to 117.9 going to 67 C and from 142.7 to 176.2 going to -13 C, in band 15 at N = 12,
with no lock loss. One band covers about 0.35 % of frequency a code, so a 40 K drift would need more than
100 codes to reach a rail, which a bias fault of this kind cannot produce. The other model rows read as they do without the fault (jitter still missed, gain_settling 1200 us).

The fault that moves a model row is the DAC bit swap instead, aimed at cold_start.
