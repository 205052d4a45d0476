# Layout: drop on the drawn supply and bias lines

The first run of the drop check (`make vco-supply-drop`: the drawn wiring of build/layout/pll_vco.rails against the schematic's tt operating point) on the compact floor plan read 111 mV on vbn, 70 mV on vbp, 40 mV on ntail, 35 mV on vdd and 15 mV on vss. Three things caused it.

- vbn's 1.68 mA ran from XMpn, placed beside XMpd at the left end of the ring's row, along a 0.5 um track of about 570 um to XMnd at the right end, past the gates of XMns1 to XMns3.
- Every terminal had one 0.28 um metal2 stub and a via2 of one cut. The supply was on the lower of each device's two straps, which can take a stub only at its ends, so the 1.7 mA of XMpn left its source through two stubs of about 10 ohm each.
- Bias lines were judged by the spread of all their taps, including the drains that feed them. A drop on the way to a diode's drain moves no mirror's current, so a bias line is now judged by the spread between its gates.

XMpn now sits beside XMnd, so vbn's current never passes a gate. A supply is drawn on the upper strap of each device, which takes a 0.8 um stub with a via2 of eight cuts every four odd stripes. vdd, vss, vbp, vbn, ntail and nfix get 2 um tracks and risers. The check then read 4.0 mV on vss, 3.5 mV on ntail and 3.0 mV on vdd, against the limit of 10 mV.

Moving the bank's bottom-plate tracks next to the devices pushed vdd and vss up the channel and the check to 7.0 mV, worst at XMnd's source, whose six fingers had only their two narrow end stubs. A supply's end stubs now take the width that the finger pitch leaves (up to 0.8 um), and devices of six fingers or more get the wide stubs along the strap. On the circuit with the fixed share's own starving devices and the unit-cell bank the check read 3.3 mV, worst on vdd, and on commit 239b6ba 2.8 mV, worst on vss (`signoff sim signoff/pll.toml vco_rails`).

The table counts the metal of the stubs, the devices' metal2 straps, the channel tracks, the risers, the metal5 strips and the metal4 straps, with the kit's sheet and via resistances. The devices' own metal1 stripes and contacts are not counted. The straps are taken as fed at both ends, where the level above must join them to its own grid.
