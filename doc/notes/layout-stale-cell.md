# Layout: the script drew over its previous result

The first runs of the VCO script matched the schematic once and then reported shorts that moved from run to run: every terminal of the l = 1 um nfets on vss, and later vdd shorted to vss and to every port. A trace of the flattened layout found stubs and vias that the script had never drawn, at the positions of an earlier placement.

The cause was `load pll_vco`. Magic loads the cell from disk when build/layout/pll_vco.mag exists, so each run painted the new layout over the previous one. The first run in an empty folder was clean, which hid it.

The script now deletes pll_vco.mag in its working folder before it loads the cell, and `make layout` removes the folder's .mag files and the GDS before it runs Magic. Two runs in a row now give the same GDS, which matches the schematic (`signoff extract`).
