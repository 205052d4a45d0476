# Layout: the band decode's pmos well without a tap

With the band decode's pmos and nmos moved side by side at the left end of the bank's row, Magic's full rules reported nwell.4 (every nwell must hold a metal-connected N+ tap) over the well that the script draws around the ten decode pmos, although each of them has its own guard ring with a body via to vdd and LVS matched. In every earlier drawing the decode pmos shared one well with other pmos (the bank's keepers or the fixed share's devices), and the rule passed. The cause was not traced further.

The decode nmos now stand first and the decode pmos next to the bank's pmos keepers, so the two groups share one well again, and both DRC decks report no error.
