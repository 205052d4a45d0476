# Ring bands between measured ones

The model bench measures the ring on a few bands and the model predicts every other band from the ring's period being linear in the switched capacitance (31 - band), between the two nearest measured bands. The first table had bands 0, 10, 21 and 31. Predicted from 21 and 31, band 26 came out 1.37% slow against its own measurement, and band 21 predicted from 10 and 31 was 1.43% off (tt, schematic, a design-time run of the bench's code outside signoff). A band step is about 4% near 1 GHz, so an error of that size puts the nearest band at code 128 one band off for about a third of the targets.

The period is not linear in (31 - band) because the bank's bits are not exactly binary in their effect on the period. With a bit switched off, its bottom plate follows the ring node through the keeper, which has the same size for every bit, so the larger capacitors lag further and still load the node a little. The error is largest near band 31, where the fixed load is the largest share.

We now measure the lock bands themselves. The bench starts from bands 0, 16 and 31, picks the band nearest N x 50 MHz at code 128 for N = 12, 16 and 20 from that table, measures those bands at every code, and picks again until the nearest band is a measured one. At tt the first pick for N = 12 was band 12 and the second band 13, so both are in the table. The check band is then the unmeasured band farthest from every measured one (band 6 at tt), and its prediction error is printed as ring_check_error_pct (0.42% at tt, bench model through `signoff sim`).

Bands that the loop does not lock in are still predicted, so the model's band search sees errors of up to about 1.5% near band 31.

## Six rounds were too few at ff_cold

With the tap buffers redrawn for the output duty, bench model at ff_cold (design run, extracted pll_vco) stopped with
"the nearest band at code 128 keeps moving after six rounds". The table of bands 0, 16 and 31 put N = 16 one band
too low each time: it picked band 11, and bands 11, 12 and 13 each measured below 800 MHz at code 128 in turn, while
band 14 reads 817.5 MHz there. Each round probes one band, so the search ran out of rounds one band short. The limit is
twelve rounds now. A corner that settled within six takes the same path as before.

## The check band on the drawn VCO

On the block files of 21 December, 20:32 to 20:34 UTC, the check band's prediction misses its measurement by +2.08% at tt (band 7), +1.52% at ss_hot (band 8) and -4.58% at ff_cold (band 25), against 0.42% when this note was first written on the schematic ring. About one band step, so the model's band search can end one band away from the band that the bench measured as the lock band. The logic bench shows it at ff_cold, where cold start locks in bands 2, 14 and 20 against the block file's 1, 13 and 19 for N = 12, 16 and 20. Lock still comes within 13.8 us, and the loop then runs on a predicted band instead of a measured one. A table with more measured bands would cut the error at the cost of bench model's time, which is already over the plan's, so the miss stands in signoff/pending as ring_band_prediction.
