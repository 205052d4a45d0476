# Cold start: cycle slips after a short gear ladder

With device noise on the drawn VCO, bench model at tt printed a cold start of 74 us at N = 16 (limit 20 us),
where the run before it on the same circuits had printed 12.5 us. The row takes the worst of eight seeds, so
we ran 64 seeds of each N on that run's blocks file and traced the slow ones cycle by cycle (state, band, code,
integral, the sign sum of each 64-cycle window, phase error).

At N = 16 the lock point is band 21, code 138, ten codes above the 128 that band search leaves. The
acquisition ladder (gears 8 down to 3, 16 cycles a gear) ended with the integral at 133.3, five codes short.
At gear 2 the loop then slipped a cycle every 4 to 5 us: the phase error swept the whole reference period and
the sign sum swung between -64 and +64 from window to window, so the bang-bang detector gave the integral no net
direction. The integral wandered between 133 and 136 until a chance run of signs pulled it in. With 16 cycles a
gear, 18 of 64 seeds at N = 16 took 38 to 153 us; N = 12 and 20, whose lock codes sit near 128, locked within
12.5 us.

With 32 cycles a gear (rtl/sequencer.sv) every one of the 64 seeds locked within 14.5 us at each N, both on
that blocks file and with the V-to-I's noise cut fourfold. The ladder now takes 3.8 us instead of 1.9 us, and
the typical lock time rose by about 1.3 us (11.2 to 13.2 us at N = 16). With 64 cycles a gear lock took 17 us.
The sequencer test checks 32 cycles a gear.

## An end band short of the target

After the V-to-I was resized, 1000 MHz at ss_hot lies in band 31 at code 205 (bench model at ss_hot, 04:19
UTC on 21 December). Band search holds the code at 128, where band 31 runs about 12% slow, so the phase
slipped every eight cycles, the sign sums carried no frequency information, and the ladder walked the integral
down instead of up: no seed at N = 20 locked within 2 ms. At N = 16 (band 27, code 160) the ladder from gear 8
still left 1 of 16 seeds slipping for 580 us.

Band search now reports an end band that it could not bring to the target (band 31 still counting slow, band 0
still counting fast), and acquisition then starts the integral at 192.0 or 64.0 instead of 128.0. The ladder
starts one gear higher, at gear 9 (62 codes of proportional step, about 120 codes of integral travel). With both,
64 seeds of each N locked within 15.2 us at tt, ss_hot and ff_cold on the blocks files of that run, and the
band search test checks the two flags. The lock point at ss_hot, N = 20, still sits in the top band, which the
logic bench counts as a failure (see the open list).
