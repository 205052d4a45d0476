# Layout: finger widths cut by Tcl's integer division

The kit's generators take the width of one finger, so the script divides the schematic's total width by the finger count. With `expr {$w / $nf}` and both values written as integers, Tcl divides as integers: w = 16 and nf = 3 gave fingers of 5 um, and LVS reported W = 15 against 16 for XMnf2, XMnt, XMnt1 and XMnt2. The 194 um reference resistor in 16 segments lost 2 um the same way.

The script now divides `double($w)` and rounds the finger width to 10 nm, so half a finger stays on Magic's 5 nm grid. A total that does not divide evenly (16 um in three fingers, 12.8 um in three) lands within 0.1% of the schematic, well inside the 1% that LVS allows. The resistor is drawn in 20 segments of 9.7 um.
