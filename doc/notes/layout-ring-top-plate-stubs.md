# Layout: ring nodes loaded by one stub for every bank column

The first compact drawing of pll_vco put each stage's bank in 17 capacitor columns above the ring's channel, and every column brought its top plate down to its ring node's metal3 track on a metal4 stub. The ring tracks sit next to the devices, at the bottom of a channel of about 45 tracks, so each stub crossed the whole channel. The extraction (`signoff extract signoff/vco.toml pll_vco`, main's schematic) gave 251, 242 and 251 fF of wiring on p1, p2 and p3, more than the 195 to 216 fF of the long row it replaced. Of p1's load, 66 fF went to vss and 44 fF to its MSB's bottom plates.

The top plates of a stage now meet on a metal5 strip just under the columns (one via4 on each column's top-plate stub), and only the column nearest the stage's keepers comes down to the channel. The next extraction gave 176, 184 and 196 fF. What is left is mostly the generator's own fringe between each column's plates (about 2 fF a unit, so it scales with the bit) and the metal2 stubs of the inverters, keepers and tap buffers.
