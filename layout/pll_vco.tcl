# pll_vco drawn from the kit's device generators; run by mk/layout.mk

drc off
snap internal

# start from an empty cell, never from an earlier run's file
file delete -force pll_vco.mag
load pll_vco -silent

# geometry rules of this script, in um
# The cell is a stack of bands. Each band is a row of devices with a channel
# of metal3 tracks above it, and the ring's band has its capacitors above the
# channel. Every terminal leaves its device as a vertical metal2 stub and lands
# with a via2 on its net's track. A net in several bands rises in metal4 at
# the cell's left edge. vdd and vss run in every channel and in metal4 straps
# over the whole cell.
set device_gap 1.0
set type_gap 2.6
set track_width 0.5
set track_pitch 0.9
set power_width 2.0
set row_width 490.0
set band_gap 2.0
set riser_space 0.6
set strap_width 2.0
set strap_step 90.0

# Supplies and the bias lines that carry a mirror's current get wide tracks,
# risers and stubs.
set wide_nets {vdd vss vbp vbn vbpr vbnr ntail nfix}
set wide_stub 0.8
proc track_half {net} {
    global wide_nets power_width track_width
    return [expr {[lsearch -exact $wide_nets $net] >= 0 ? $power_width / 2.0 : $track_width / 2.0}]
}

# The ring tracks swing against each other, so their coupling counts about
# twice: keep them further apart than the rest.
set ring_gap 2.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc fmt {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# rails table for the supply-drop check
# wire NET LAYER WIDTH LENGTH NODE NODE, via NET LAYER CUTS NODE NODE,
# tap NET NODE DEVICE TERMINAL SHARE, feed NET NODE
set rails [open pll_vco.rails w]
puts $rails "# pll_vco rails, written by layout/pll_vco.tcl; um, cuts, share of the device terminal's current"
proc node {layer x y} {
    return "${layer}:[fmt $x],[fmt $y]"
}
proc wire {net layer width a b length} {
    global rails
    if {$length > 0.0} {puts $rails "wire $net $layer [fmt $width] [fmt $length] $a $b"}
}
proc via {net layer cuts a b} {
    global rails
    puts $rails "via $net $layer $cuts $a $b"
}
proc tap {net at device terminal share} {
    global rails
    puts $rails "tap $net $at $device $terminal [format %.6f $share]"
}

# cuts in a via area, from the kit's cut size, spacing and border
proc cuts {size space border w h} {
    set nx [expr {max(1, int(floor(($w - 2.0 * $border + $space) / ($size + $space) + 1e-6)))}]
    set ny [expr {max(1, int(floor(($h - 2.0 * $border + $space) / ($size + $space) + 1e-6)))}]
    return [expr {$nx * $ny}]
}

# band state
set band 0
set base 0.0
set row_top 0.0
set cursor 0.0
set last_type ""
set well_start ""
set well_top 0.0
set terminals [dict create]
set band_caps [dict create]
set band_base [dict create]

# A terminal is {net x y device terminal share width}: a stub rises from
# (x, y) on metal2, and its tap carries that share of the device terminal's
# current.
proc terminal {net x y device pin share {width 0.28}} {
    global terminals band
    dict lappend terminals $band [list $net [fmt $x] [fmt $y] $device $pin $share $width]
}

# Stripes and guards are narrower than a via1, so each via gets its own
# metal1 landing that reaches past the via above and below.
proc via1_at {x y} {
    rect metal1 [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.19}]] [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.19}]]
    rect via1 [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.13}]] [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.13}]]
}

# transistor
# x is the centre of the guard ring. Even stripes go to xnet, odd ones to ynet.
# pins names the device terminals of xnet and ynet (d or s).
proc mos {name kind w l nf x xnet ynet gnet bnet device pins share} {
    global row_top base wide_nets wide_stub
    if {$nf > 1 && double($w) / $nf < 1.1} {error "$name: fingers of [expr {double($w) / $nf}] um leave no room for two straps"}
    # A supply goes on the odd stripes, whose strap can take stubs anywhere.
    if {($xnet eq "vdd" || $xnet eq "vss") && $ynet ne $xnet} {
        lassign [list $ynet $xnet] xnet ynet
        set pins [lreverse $pins]
    }
    set wf [expr {round(double($w) / $nf * 100.0) / 100.0}]
    set pitch [expr {max($l + 0.29, 0.48)}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
    if {[string match pfet* $kind]} {
        set half_y [expr {$wf / 2.0 + 0.83}]
    } else {
        set half_y [expr {$wf / 2.0 + 0.785}]
    }
    set y [expr {$base + $half_y}]
    box values [fmt [expr {$x - $half_x}]]um [fmt $base]um [fmt [expr {$x - $half_x}]]um [fmt $base]um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $wf l $l nf $nf viagl 100
    set row_top [expr {max($row_top, $base + 2.0 * $half_y + 0.4)}]

    # gate bars, top and bottom, joined on the right
    set first_gate [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0}]
    set bar_left [expr {$first_gate - max(0.145, $l / 2.0)}]
    set join_left [expr {$x + $half_x + 0.3}]
    set join_right [expr {$x + $half_x + 0.7}]
    set bar_low [expr {$wf / 2.0 + 0.16}]
    set bar_high [expr {$wf / 2.0 + 0.39}]
    rect metal1 [fmt $bar_left] [fmt [expr {$y + $bar_low}]] [fmt $join_right] [fmt [expr {$y + $bar_high}]]
    rect metal1 [fmt $bar_left] [fmt [expr {$y - $bar_high}]] [fmt $join_right] [fmt [expr {$y - $bar_low}]]
    rect metal1 [fmt $join_left] [fmt [expr {$y - $bar_high}]] [fmt $join_right] [fmt [expr {$y + $bar_high}]]
    via1_at [expr {$x + $half_x + 0.5}] $y
    terminal $gnet [expr {$x + $half_x + 0.5}] $y $device g 0.0

    # source and drain straps
    # Long straps get a stub at each end, which quarters their drop.
    set stripe0 [expr {$x - $nf * $pitch / 2.0}]
    if {$nf == 1} {
        set y_even $y
        set y_odd $y
    } else {
        set y_even [expr {$y - $wf / 4.0}]
        set y_odd [expr {$y + $wf / 4.0}]
    }
    set even_count [expr {$nf / 2 + 1}]
    set odd_count [expr {($nf + 1) / 2}]
    lassign $pins even_pin odd_pin
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$stripe0 + $i * $pitch}]
        if {$i % 2} {
            via1_at $sx $y_odd
            tap $ynet [node metal2 $sx $y_odd] $device $odd_pin [expr {$share / $odd_count}]
        } else {
            via1_at $sx $y_even
            tap $xnet [node metal2 $sx $y_even] $device $even_pin [expr {$share / $even_count}]
        }
    }
    set last_even [expr {$stripe0 + 2 * ($nf / 2) * $pitch}]
    set last_odd [expr {$stripe0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    if {$nf > 1} {
        rect metal2 [fmt [expr {$stripe0 - 0.13}]] [fmt [expr {$y_even - 0.2}]] [fmt [expr {$last_even + 0.13}]] [fmt [expr {$y_even + 0.2}]]
        rect metal2 [fmt [expr {$stripe0 + $pitch - 0.13}]] [fmt [expr {$y_odd - 0.2}]] [fmt [expr {$last_odd + 0.13}]] [fmt [expr {$y_odd + 0.2}]]
        for {set i 2} {$i <= $nf} {incr i 2} {
            set sx [expr {$stripe0 + $i * $pitch}]
            wire $xnet metal2 0.4 [node metal2 [expr {$sx - 2 * $pitch}] $y_even] [node metal2 $sx $y_even] [expr {2 * $pitch}]
        }
        for {set i 3} {$i <= $nf} {incr i 2} {
            set sx [expr {$stripe0 + $i * $pitch}]
            wire $ynet metal2 0.4 [node metal2 [expr {$sx - 2 * $pitch}] $y_odd] [node metal2 $sx $y_odd] [expr {2 * $pitch}]
        }
    }
    # A supply's end stubs take what width the finger pitch leaves.
    set end_width 0.28
    if {$ynet eq "vdd" || $ynet eq "vss"} {
        set end_width [expr {max(0.28, min($wide_stub, floor(2.0 * ($pitch - 0.28) * 100.0) / 100.0))}]
    }
    terminal $xnet $stripe0 $y_even $device - 0.0
    terminal $ynet [expr {$stripe0 + $pitch}] $y_odd $device - 0.0 $end_width
    if {$nf >= 4} {
        # the even strap passes the odd one only when nf is even
        if {$nf % 2 == 0} {terminal $xnet $last_even $y_even $device - 0.0}
        terminal $ynet $last_odd $y_odd $device - 0.0 $end_width
    }
    # wide stubs along the odd strap, clear of the end stubs
    if {$nf >= 6 && [lsearch -exact $wide_nets $ynet] >= 0} {
        for {set i 3} {$i <= $nf - 3} {incr i 4} {
            terminal $ynet [expr {$stripe0 + $i * $pitch}] $y_odd $device - 0.0 $wide_stub
        }
    }

    # body through the left guard
    # Every nfet body is vss, so vss is the cell's one substrate tie.
    set yb [expr {$base + 2.0 * $half_y - 0.5}]
    via1_at [expr {$x - $half_x}] $yb
    terminal $bnet [expr {$x - $half_x}] $yb $device b 0.0
    return [list [expr {$x - $half_x}] [expr {$x + $half_x}] [expr {$base + 2.0 * $half_y}]]
}

# poly resistor in series segments, both ends on top
# device names the schematic's resistor, or its first and last segment.
proc resistor_pitch {kind} {
    return [expr {$kind eq "res_xhigh_po" ? 0.83 : 1.89}]
}
proc poly_resistor {name kind l segments x anet bnet body device share} {
    global row_top base
    set pitch [resistor_pitch $kind]
    set generator [expr {$kind eq "res_xhigh_po" ? "res_xhigh_po_0p35" : "res_high_po_1p41"}]
    set ls [expr {round(double($l) / $segments * 100.0) / 100.0}]
    set half_x [expr {$segments * $pitch / 2.0 + 0.325}]
    set half_y [expr {$ls / 2.0 + 2.645}]
    box values [fmt [expr {$x - $half_x}]]um [fmt $base]um [fmt [expr {$x - $half_x}]]um [fmt $base]um
    magic::gencell sky130::sky130_fd_pr__$generator $name l $ls nx $segments viagl 100
    set row_top [expr {max($row_top, $base + 2.0 * $half_y + 0.4)}]
    set y [expr {$base + $half_y}]
    set pad_low [expr {$ls / 2.0 + 0.4}]
    set pad_high [expr {$ls / 2.0 + 1.95}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x0 [expr {$x + ($i - ($segments - 1) / 2.0) * $pitch}]
        set x1 [expr {$x0 + $pitch}]
        if {$i % 2} {
            rect metal1 [fmt $x0] [fmt [expr {$y + $pad_low}]] [fmt $x1] [fmt [expr {$y + $pad_high}]]
        } else {
            rect metal1 [fmt $x0] [fmt [expr {$y - $pad_high}]] [fmt $x1] [fmt [expr {$y - $pad_low}]]
        }
    }
    # An odd chain ends at the bottom, and its stub rises past the chain.
    set ya [expr {$y + $ls / 2.0 + 1.2}]
    set y_end [expr {$segments % 2 ? $y - $ls / 2.0 - 1.2 : $ya}]
    set xa [expr {$x - ($segments - 1) / 2.0 * $pitch}]
    set xb [expr {$x + ($segments - 1) / 2.0 * $pitch}]
    via1_at $xa $ya
    via1_at $xb $y_end
    # A single segment's lower end steps aside on metal2 before it rises.
    set right [expr {$x + $half_x}]
    if {$segments == 1} {
        rect metal2 [fmt [expr {$xb - 0.22}]] [fmt [expr {$y_end - 0.2}]] [fmt [expr {$xb + 1.34}]] [fmt [expr {$y_end + 0.2}]]
        set xb [expr {$xb + 1.2}]
        set right [expr {$xb + 0.5}]
    }
    set ends [split $device ,]
    terminal $anet $xa $ya [lindex $ends 0] r0 $share
    terminal $bnet $xb $y_end [lindex $ends end] r1 $share
    set yb [expr {$base + 2.0 * $half_y - 0.5}]
    via1_at [expr {$x - $half_x}] $yb
    terminal $body [expr {$x - $half_x}] $yb [lindex $ends 0] b 0.0
    return [list [expr {$x - $half_x}] $right [expr {$base + 2.0 * $half_y}]]
}

# supply straps
# A pair of metal4 straps, vdd then vss, every strap_step um, and one pair
# beyond each edge. Capacitors leave their places free.
set inner_straps {}
for {set xs $strap_step} {$xs < $row_width - 20.0} {set xs [expr {$xs + $strap_step}]} {
    lappend inner_straps $xs
}
proc strap_clear {x width} {
    global inner_straps strap_width
    foreach xs $inner_straps {
        set low [expr {$xs - 1.2}]
        set high [expr {$xs + 2 * $strap_width + 1.0 + 1.2}]
        if {$x < $high && $x + $width > $low} {return [strap_clear $high $width]}
    }
    return $x
}

# MIM capacitor column, top plate first
proc mim {name side units x top bottom} {
    global band_caps band
    set x [strap_clear $x [expr {$side + 1.86}]]
    set half_x [expr {$side / 2.0 + 0.93}]
    dict lappend band_caps $band [list $name $side $units $x $top $bottom]
    return [expr {$x + 2.0 * $half_x}]
}

# row placement
# A row item is {name kind w l nf xnet ynet gnet bnet pins device share}:
# pins are the terminals of xnet and ynet (s d unless given), device the
# schematic's instance (X and the name unless given) and share the part of
# its current that the item carries. For a resistor, nf counts its segments,
# xnet and ynet are its ends and gnet its body. A name with a piece count
# after a slash is drawn as that many equal devices side by side, which LVS
# merges into the schematic's one.
set well_groups [dict create]
set left_of [dict create]
set no_wrap 0

proc width_of {kind l nf} {
    if {[string match res* $kind]} {return [expr {$nf * [resistor_pitch $kind] + 0.65}]}
    return [expr {$nf * max($l + 0.29, 0.48) + 1.14}]
}

proc place {items} {
    global cursor last_type device_gap type_gap well_groups well_start well_top band row_width left_of no_wrap
    foreach item $items {
        lassign $item name kind w l nf xnet ynet gnet bnet pins device share
        set pieces 1
        if {[string first / $name] >= 0} {lassign [split $name /] name pieces}
        if {$pins eq ""} {set pins {s d}}
        if {$device eq ""} {set device X$name}
        if {$share eq ""} {set share 1.0}
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set piece_name [expr {$pieces > 1 ? "${name}_$piece" : $name}]
            set piece_w [expr {double($w) / $pieces}]
            set piece_nf [expr {$nf / $pieces}]
            if {[string match pfet* $kind]} {set type p} elseif {[string match res* $kind]} {set type r} else {set type n}
            set width [width_of $kind $l $piece_nf]
            if {$last_type ne "" && $cursor + $type_gap + $width > $row_width} {
                if {$no_wrap} {error "$piece_name does not fit in its band"}
                finish_band
            }
            if {$last_type eq ""} {
                set gap 0.0
            } elseif {$type eq $last_type && $type ne "r"} {
                set gap $device_gap
            } else {
                set gap $type_gap
            }
            if {$type ne "p" && $well_start ne ""} {
                dict lappend well_groups $band [list $well_start $cursor $well_top]
                set well_start ""
            }
            set x [expr {$cursor + $gap + $width / 2.0}]
            if {$type eq "r"} {
                set piece_l [expr {double($l) / $pieces}]
                set extent [poly_resistor $piece_name $kind $piece_l $piece_nf $x $xnet $ynet $gnet $device [expr {$share / $pieces}]]
            } else {
                set extent [mos $piece_name $kind $piece_w $l $piece_nf $x $xnet $ynet $gnet $bnet $device $pins [expr {$share / $pieces}]]
            }
            if {$type eq "p"} {
                if {$well_start eq ""} {
                    set well_start [lindex $extent 0]
                    set well_top 0
                }
                set well_top [expr {max($well_top, [lindex $extent 2])}]
            }
            dict set left_of $piece_name [lindex $extent 0]
            set cursor [expr {[lindex $extent 1] + 0.7}]
            set last_type $type
        }
    }
}

# channel of a band
# Ring nodes come first, next to the devices, then the bank's bottom plates,
# whose device stubs would otherwise add the same load to every bit whatever
# its size, then the taps' inner nodes.
set track_y [dict create]
set band_nets [dict create]
set band_top [dict create]
set right_edge 0.0

proc finish_band {} {
    global band base row_top cursor last_type well_start well_top well_groups terminals band_caps
    global track_y band_nets band_top band_base track_pitch track_width power_width ring_gap band_gap right_edge
    if {$well_start ne ""} {
        dict lappend well_groups $band [list $well_start $cursor $well_top]
        set well_start ""
    }
    set right_edge [expr {max($right_edge, $cursor)}]
    # The bank's band takes the ring nodes in the other order, so that the
    # three nodes' stubs come out about equal.
    set nets {}
    set first [expr {[dict exists $band_caps $band] ? {p3 p2 p1} : {p1 p2 p3}}]
    foreach k {1 2 3} {
        foreach j {4 3 2 1 0} {lappend first c${k}_$j}
    }
    foreach net [concat $first {t1 t2 t3}] {
        foreach t [dict get $terminals $band] {
            if {[lindex $t 0] eq $net} {lappend nets $net; break}
        }
    }
    lappend nets vdd vss
    foreach t [dict get $terminals $band] {
        set net [lindex $t 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    if {[dict exists $band_caps $band]} {
        foreach c [dict get $band_caps $band] {
            foreach net [lrange $c 4 5] {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
    }
    # The bottom plates' tracks and the band inputs share rows where their
    # spans leave room, so the columns' stubs cross fewer tracks.
    set spans [dict create]
    foreach t [dict get $terminals $band] {
        lassign $t net x
        if {[string match {c[123]_[0-4]} $net]} {dict lappend spans $net $x}
        # a band input runs to its label at the cell's left edge
        if {[string match {band[0-4]} $net]} {dict lappend spans $net -1000.0 $x}
    }
    if {[dict exists $band_caps $band]} {
        foreach c [dict get $band_caps $band] {
            lassign $c name side units x top bottom
            if {[string match {c[123]_[0-4]} $bottom]} {
                dict lappend spans $bottom [fmt [expr {$x + ($side / 2.0 + 0.93) + $side / 2.0 + 0.67}]]
            }
        }
    }
    set order {}
    dict for {net xs} $spans {
        set xs [lsort -real $xs]
        lappend order [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set row_of [dict create]
    set row_ends {}
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net low high
        set row -1
        for {set r 0} {$r < [llength $row_ends]} {incr r} {
            if {[lindex $row_ends $r] + 2.0 < $low} {set row $r; break}
        }
        if {$row < 0} {
            set row [llength $row_ends]
            lappend row_ends $high
        } else {
            lset row_ends $row $high
        }
        dict set row_of $net $row
    }

    set y [expr {$row_top + 1.5}]
    set shared_rows {}
    foreach net $nets {
        if {[dict exists $row_of $net]} {
            set row [dict get $row_of $net]
            if {$row >= [llength $shared_rows]} {
                for {set r [llength $shared_rows]} {$r < [llength $row_ends]} {incr r} {
                    lappend shared_rows [fmt [expr {$y + $track_width / 2.0}]]
                    set y [expr {$y + $track_pitch}]
                }
            }
            dict set track_y $band $net [lindex $shared_rows $row]
            continue
        }
        set half [track_half $net]
        set y [expr {$y + $half}]
        dict set track_y $band $net [fmt $y]
        set y [expr {$y + $half + $track_pitch - $track_width}]
        if {[string match {p[123]} $net]} {set y [expr {$y + $ring_gap}]}
    }
    dict set band_nets $band $nets
    set top [expr {$y + 1.0}]

    # capacitor columns above the channel
    if {[dict exists $band_caps $band]} {
        set cap_base [expr {$top + 3.5}]
        foreach c [dict get $band_caps $band] {
            lassign $c name side units x
            set top [expr {max($top, $cap_base + $units * ($side + 1.6) + 0.5)}]
        }
        dict set band_caps $band [list $cap_base [dict get $band_caps $band]]
    }
    dict set band_base $band $base
    dict set band_top $band $top
    set base [expr {$top + $band_gap}]
    set row_top $base
    set cursor 0.0
    set last_type ""
    incr band
}

# devices
# Band decode: en high connects a capacitor.
set decode_n {}
set decode_p {}
foreach k {4 3 2 1 0} {
    lappend decode_n [list Mbd${k}n nfet_01v8 0.42 0.15 1 vss en$k band$k vss]
    lappend decode_n [list Mbe${k}n nfet_01v8 0.42 0.15 1 vss enb$k en$k vss]
    lappend decode_p [list Mbd${k}p pfet_01v8 0.84 0.15 1 vdd en$k band$k vdd]
    lappend decode_p [list Mbe${k}p pfet_01v8 0.84 0.15 1 vdd enb$k en$k vdd]
}

# V-to-I tails in two bands
# The diode's pieces come first, where ntail's current arrives, so that
# current never runs past a tail's gate. The tails alternate ABBA.
set tails {}
foreach k {0 1 2 3} {
    lappend tails [list Mnt_$k nfet_01v8 144 3 15 vss ntail ntail vss {s d} XMnt 0.25]
}
set count [dict create 1 0 2 0]
foreach tail {1 2 2 1 1 2 2 1} {
    set k [dict get $count $tail]
    dict incr count $tail
    lappend tails [list Mnt${tail}_$k nfet_01v8 144 3 15 vss s$tail ntail vss {s d} XMnt$tail 0.25]
}
set tails_more [lrange $tails 8 end]
set tails [lrange $tails 0 7]

# Resistors wider than 1.41 um are chains of 1.41 um side by side, and the
# schematic's segments are drawn one for one. A chain's ends name the
# schematic's first and last segment.
set pair {
    {Mi1 nfet_01v8_lvt 200 0.18 40 s1 vbp vctrl vss {s d}}
    {Mi2 nfet_01v8_lvt 200 0.18 40 s2 vdd vref vss {s d}}
}
set reference_n {
    {Rs/6 res_high_po 1.41 49.8 12 s1 s2 vss {} {} Xrs1,Xrs2}
    {Rref res_high_po 1.41 91.7 7 vrefr vss vss {} {} Xrref1,Xrref7}
    {Rvf res_xhigh_po 0.35 8 1 vrefr vref vss {} {} Xrvf}
    {Mbyp_r nfet_01v8_lvt 2 0.15 1 vref vrefr byp vss {s d}}
    {Mcref nfet_01v8_lvt 80 8 8 vss vss vref vss {} Xcref}
}

# fixed share: nfix's diode first, where its current arrives, then each
# line's diode ahead of its filter
set fixed_n {
    {Mnf nfet_01v8 96 8 12 vss nfix nfix vss}
    {Mnf2 nfet_01v8 96 8 12 vss vbpr nfix vss}
    {Mid_n nfet_01v8 1 0.5 1 vss idle nfix vss}
    {Mnfd nfet_01v8 18 0.3 2 vss vbnr vbnr vss}
    {Rfn res_xhigh_po 0.35 1400 80 vbnr vbnf vss {} {} Xrfn}
    {Mbyp_n nfet_01v8_lvt 2 0.15 1 vbnf vbnr byp vss {s d}}
    {Mbyp_pn nfet_01v8_lvt 0.42 0.15 1 vbpf vbpr byp vss {s d}}
    {Mcdl nfet_01v8 10 20 1 vss vss dly vss {} Xcdl}
    {Mdl_idle nfet_01v8 0.42 0.15 1 vss dly idle vss}
    {Mbp_n nfet_01v8 0.42 0.15 1 vss byp dly vss}
    {Mbb_n nfet_01v8 0.42 0.15 1 vss bypb byp vss}
}
set fixed_p {
    {Mpfd pfet_01v8_lvt 27 0.35 3 vdd vbpr vbpr vdd}
    {Mpfn pfet_01v8_lvt 36 0.35 6 vdd vbnr vbpr vdd}
    {Rfp res_xhigh_po 0.35 1400 80 vbpr vbpf vss {} {} Xrfp}
    {Mbyp_p pfet_01v8_lvt 2 0.35 1 vbpf vbpr bypb vdd {s d}}
    {Mbyp_np pfet_01v8_lvt 0.42 0.35 1 vbnf vbnr bypb vdd {s d}}
    {Mbyp_rp pfet_01v8_lvt 0.42 0.35 1 vref vrefr bypb vdd {s d}}
    {Mdl_pu1 pfet_01v8 0.42 20 1 vdd dlm vss vdd}
    {Mdl_pu2 pfet_01v8 0.42 20 1 dlm dly vss vdd {s d}}
    {Mid_p pfet_01v8 0.42 8 1 vdd idle vss vdd}
    {Mbp_p pfet_01v8 0.84 0.15 1 vdd byp dly vdd}
    {Mbb_p pfet_01v8 0.84 0.15 1 vdd bypb byp vdd}
}
set filters {
    {Mcfp/2 pfet_01v8_lvt 280 8 28 vdd vdd vbpf vdd {} Xcfp}
    {Mcfn/2 nfet_01v8_lvt 280 8 28 vss vss vbnf vss {} Xcfn}
}

# V-to-I mirror with its diode in the middle, the fixed share's input mirror
set mirror_p {
    {Mpvt/4 pfet_01v8_lvt 480 4 48 vdd ntail ibias_vi vdd {s d} XMpvt 0.5}
    {Mpv pfet_01v8_lvt 32 8 4 vdd ibias_vi ibias_vi vdd}
    {Mpvt_b/4 pfet_01v8_lvt 480 4 48 vdd ntail ibias_vi vdd {s d} XMpvt 0.5}
}
set reference_p {
    {Mpvr pfet_01v8_lvt 126 8 16 vdd vrefr ibias_vi vdd}
}
set share_p {
    {Mpr pfet_01v8_lvt 16 4 2 vdd ibias_ring ibias_ring vdd}
    {Mpf/2 pfet_01v8_lvt 192 4 20 vdd nfix ibias_ring vdd}
}

# ring: starving mirrors with their diodes, inverters, taps, banks
# Each bit's switches and keepers are its unit cells' devices side by side.
# A finger under 1.1 um leaves no room for two straps, so the cells'
# keepers are drawn four to a finger; each switch is a finger of its own.
proc bank_devices {k} {
    set items {}
    foreach j {4 3 2 1 0} {
        set n [expr {1 << $j}]
        lappend items [list Mkp${k}_$j pfet_01v8 [expr {0.42 * $n}] 0.5 [expr {max(1, $n / 4)}] p$k c${k}_$j en$j vdd]
    }
    foreach j {4 3 2 1 0} {
        set n [expr {1 << $j}]
        lappend items [list Mkn${k}_$j nfet_01v8 [expr {0.42 * $n}] 0.5 [expr {max(1, $n / 4)}] p$k c${k}_$j enb$j vss]
        lappend items [list Msw${k}_$j nfet_01v8 [expr {1.6 * $n}] 0.15 $n vss c${k}_$j en$j vss]
    }
    return $items
}
set starve_p {{Mpd pfet_01v8_lvt 180 0.5 18 vdd vbp vbp vdd}}
set starve_n {}
set inverters_p {}
set inverters_n {}
foreach k {1 2 3} {
    set in p[expr {$k == 1 ? 3 : $k - 1}]
    lappend starve_p [list Mps$k pfet_01v8_lvt 247 0.35 38 vdd a$k vbp vdd]
    lappend starve_p [list Mpsf$k pfet_01v8_lvt 377 0.35 58 vdd a$k vbpf vdd]
    lappend inverters_p [list Mpw$k pfet_01v8 80 0.15 16 a$k p$k $in vdd]
    lappend inverters_n [list Mnw$k nfet_01v8 30 0.15 6 b$k p$k $in vss]
    lappend starve_n [list Mnsf$k nfet_01v8 188.5 0.3 29 vss b$k vbnf vss]
    lappend starve_n [list Mns$k nfet_01v8 123.5 0.3 19 vss b$k vbn vss]
}
# vbn's current runs from XMpn straight into its diode, clear of the gates
lappend starve_n {Mnd nfet_01v8 60 1 6 vss vbn vbn vss}
lappend starve_n {Mpn pfet_01v8_lvt 160 0.5 16 vdd vbn vbp vdd}
# Each tap's four devices sit together to keep t1 to t3 short.
set taps_p {}
set taps_n {}
foreach k {1 2 3} {
    set u [expr {$k == 3 ? "ring_out" : "u$k"}]
    lappend taps_p [list Mt${k}ap pfet_01v8 1.85 0.15 1 vdd t$k p$k vdd]
    lappend taps_p [list Mt${k}bp pfet_01v8 2.4 0.15 1 vdd $u t$k vdd]
    lappend taps_n [list Mt${k}bn nfet_01v8 1.2 0.15 1 vss $u t$k vss]
    lappend taps_n [list Mt${k}an nfet_01v8 1.15 0.15 1 vss t$k p$k vss]
}
foreach k {1 2} {
    lappend taps_p [list Mdl${k}p pfet_01v8 4 0.15 1 vdd z$k u$k vdd]
    lappend taps_n [list Mdl${k}n nfet_01v8 2 0.15 1 vss z$k u$k vss]
}

# bands, bottom up: V-to-I, references and fixed share, their pmos, the
# fixed lines' filters, then the ring. No band wraps.
set no_wrap 1
place $tails
finish_band
place $tails_more
place $pair
place $reference_n
finish_band
place $fixed_n
place $decode_n
finish_band
place $mirror_p
finish_band
place $reference_p
place $share_p
place $fixed_p
place $decode_p
finish_band
place $filters

# decoupling of the tuning lines, above the filters, so that its tracks stay
# out of the bank's channel
set cap_x [mim Cbp 10 1 0.0 vdd vbp]
set cap_x [mim Cbn 10 1 [expr {$cap_x + 1.5}] vbn vss]
finish_band

# The ring's devices, with its three inverters and their taps in the middle
place $starve_p
set inverters_left $cursor
place $inverters_p
place $taps_p
place $taps_n
place $inverters_n
set inverters_centre [expr {($inverters_left + $cursor) / 2.0}]
place $starve_n
finish_band

# The bank's devices, stage by stage under their columns, with the decode
# at the left, where the band inputs come in. Each bottom plate's track
# stays within its stage.
set bank_items [concat $decode_n $decode_p [bank_devices 1] [bank_devices 2] [bank_devices 3]]
set bank_length 0.0
foreach item $bank_items {
    lassign $item name kind w l nf
    set bank_length [expr {$bank_length + [width_of $kind $l $nf] + 2.4}]
}
set cursor [expr {max(0.0, $inverters_centre - $bank_length / 2.0)}]
set last_type ""
place $bank_items

set cap_x 0.0

# bank columns
# Each stage's 31 units stand in 17 columns in a common-centroid order, the
# MSB's columns spread over the stage and bits 1 and 0 in the middle. Each
# column holds two units, bits 1 and 0 one each. Shorted dummy columns on
# vss close the array at both ends.
set order {4 3 4 2 4 3 4 1 0 1 4 3 4 2 4 3 4}
set column_width 8.21
set array_width [expr {(3 * 17 + 2) * $column_width + 4 * (2 * $strap_width + 3.4)}]
set cap_x [expr {max($cap_x + 3.0, $inverters_centre - $array_width / 2.0)}]
set cap_x [expr {[mim Cdummy_l 4.85 2 $cap_x vss vss] + 1.5}]
foreach k {1 2 3} {
    set column [dict create]
    foreach j $order {
        set units [expr {$j >= 2 ? 2 : 1}]
        set n [expr {[dict exists $column $j] ? [dict get $column $j] : 0}]
        dict set column $j [expr {$n + 1}]
        set cap_x [expr {[mim Cb${k}_${j}_$n 4.85 $units $cap_x p$k c${k}_$j] + 1.5}]
    }
}
set cap_x [mim Cdummy_r 4.85 2 $cap_x vss vss]
set right_edge [expr {max($right_edge, $cap_x)}]
finish_band
set cell_top [expr {$base - $band_gap}]

# wells
dict for {b groups} $well_groups {
    set y0 [dict get $band_base $b]
    foreach group $groups {
        lassign $group x0 x1 top
        rect nwell [fmt [expr {$x0 - 0.6}]] [fmt [expr {$y0 - 0.6}]] [fmt [expr {$x1 - 0.1}]] [fmt [expr {$top + 0.6}]]
    }
}

# attachment points on every track, for the rails table
set attach [dict create]
proc attach {b net x} {
    global attach
    dict lappend attach $b,$net [fmt $x]
}

# stubs from the devices
dict for {b list} $terminals {
    foreach t $list {
        lassign $t net x y device pin share width
        set ty [dict get $track_y $b $net]
        set half [expr {$width / 2.0}]
        set reach [expr {$width > 0.3 ? [track_half $net] - 0.1 : 0.14}]
        rect metal2 [fmt [expr {$x - $half}]] [fmt [expr {$y - 0.18}]] [fmt [expr {$x + $half}]] [fmt [expr {$ty + max($reach, 0.19)}]]
        rect via2 [fmt [expr {$x - $half}]] [fmt [expr {$ty - $reach}]] [fmt [expr {$x + $half}]] [fmt [expr {$ty + $reach}]]
        attach $b $net $x
        set foot [node metal2 $x $y]
        wire $net metal2 $width $foot [node metal2 $x $ty] [expr {$ty - $y}]
        via $net via2 [cuts 0.2 0.2 0.04 $width [expr {2.0 * $reach}]] [node metal2 $x $ty] [node metal3 $x $ty]
        if {$pin ne "-"} {tap $net $foot $device $pin $share}
    }
}

# capacitor columns and their stubs
# The generator leaves each column's plates on metal4: the top plate over the
# capacitor's centre line, the bottom plate in a strip on its right. A ring
# node's top plates meet on a metal5 strip under the columns, and only the
# column nearest the stage's keepers comes down to the channel, so the ring
# node does not carry a stub across the channel for every column.
set strips [dict create]
dict for {b entry} $band_caps {
    lassign $entry cap_base caps
    set strip_y [expr {$cap_base - 1.5}]
    set down [dict create]
    foreach c $caps {
        lassign $c name side units x top bottom
        if {![string match {p[123]} $top]} continue
        set x_top [fmt [expr {$x + ($side / 2.0 + 0.93) - 0.73}]]
        set target $inverters_centre
        if {![dict exists $down $top] || abs($x_top - $target) < abs([dict get $down $top] - $target)} {
            dict set down $top $x_top
        }
    }
    foreach c $caps {
        lassign $c name side units x top bottom
        set pitch [expr {$side + 1.6}]
        set half_x [expr {$side / 2.0 + 0.93}]
        set origin_x [expr {$x + $half_x}]
        set origin_y [expr {$cap_base + $units * $pitch / 2.0}]
        # The generator's fixed box is its top unit only.
        set fixed_low [expr {($units - 1) / 2.0 * $pitch - ($side / 2.0 + 0.2)}]
        box values [fmt [expr {$origin_x - $half_x}]]um [fmt [expr {$origin_y + $fixed_low}]]um [fmt [expr {$origin_x - $half_x}]]um [fmt [expr {$origin_y + $fixed_low}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny $units
        set row0 [expr {$origin_y - ($units - 1) / 2.0 * $pitch}]
        set x_top [expr {$origin_x - 0.73}]
        set x_bottom [expr {$origin_x + $side / 2.0 + 0.67}]
        foreach {net xs} [list $top $x_top $bottom $x_bottom] {
            set ty [dict get $track_y $b $net]
            if {$xs == $x_top && [dict exists $down $net]} {
                rect via4 [fmt [expr {$xs - 0.59}]] [fmt [expr {$strip_y - 0.59}]] [fmt [expr {$xs + 0.59}]] [fmt [expr {$strip_y + 0.59}]]
                dict lappend strips $net [fmt $xs]
                via $net via4 1 [node metal4 $xs $strip_y] [node metal5 $xs $strip_y]
                wire $net metal4 0.5 [node metal4 $xs $strip_y] [node metal4 $xs $row0] [expr {$row0 - $strip_y}]
                if {[fmt $xs] != [dict get $down $net]} {
                    rect metal4 [fmt [expr {$xs - 0.25}]] [fmt $strip_y] [fmt [expr {$xs + 0.25}]] [fmt $row0]
                    continue
                }
                wire $net metal4 0.5 [node metal4 $xs $ty] [node metal4 $xs $strip_y] [expr {$strip_y - $ty}]
                # on down to the ring's band
                set ring_band [expr {$b - 1}]
                set ring_y [dict get $track_y $ring_band $net]
                rect metal4 [fmt [expr {$xs - 0.25}]] [fmt [expr {$ring_y - 0.25}]] [fmt [expr {$xs + 0.25}]] [fmt $ty]
                rect via3 [fmt [expr {$xs - 0.16}]] [fmt [expr {$ring_y - 0.16}]] [fmt [expr {$xs + 0.16}]] [fmt [expr {$ring_y + 0.16}]]
                via $net via3 1 [node metal3 $xs $ring_y] [node metal4 $xs $ring_y]
                wire $net metal4 0.5 [node metal4 $xs $ring_y] [node metal4 $xs $ty] [expr {$ty - $ring_y}]
                attach $ring_band $net $xs
            } else {
                wire $net metal4 0.5 [node metal4 $xs $ty] [node metal4 $xs $row0] [expr {$row0 - $ty}]
            }
            rect metal4 [fmt [expr {$xs - 0.25}]] [fmt [expr {$ty - 0.25}]] [fmt [expr {$xs + 0.25}]] [fmt [expr {$row0}]]
            rect via3 [fmt [expr {$xs - 0.16}]] [fmt [expr {$ty - 0.16}]] [fmt [expr {$xs + 0.16}]] [fmt [expr {$ty + 0.16}]]
            via $net via3 1 [node metal3 $xs $ty] [node metal4 $xs $ty]
            attach $b $net $xs
        }
    }
    dict for {net xs} $strips {
        set xs [lsort -real -unique $xs]
        rect metal5 [fmt [expr {[lindex $xs 0] - 0.8}]] [fmt [expr {$strip_y - 0.8}]] [fmt [expr {[lindex $xs end] + 0.8}]] [fmt [expr {$strip_y + 0.8}]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]
            set xb [lindex $xs $i]
            wire $net metal5 1.6 [node metal5 $xa $strip_y] [node metal5 $xb $strip_y] [expr {$xb - $xa}]
        }
    }
}

# risers for nets in more than one band
set band_count $band
set risers {}
dict for {b nets} $band_nets {
    foreach net $nets {
        if {$net eq "vdd" || $net eq "vss" || [string match {p[123]} $net]} continue
        set count 0
        dict for {b2 nets2} $band_nets {
            if {[lsearch -exact $nets2 $net] >= 0} {incr count}
        }
        if {$count > 1 && [lsearch -exact $risers $net] < 0} {lappend risers $net}
    }
}
set riser_edge -1.5
foreach net $risers {
    set riser_width [expr {[track_half $net] > 0.5 ? 2.0 : 0.5}]
    set xr [expr {$riser_edge - $riser_space - $riser_width / 2.0}]
    set riser_edge [expr {$xr - $riser_width / 2.0}]
    set via_half [expr {min($riser_width, 2.0 * [track_half $net]) / 2.0 - 0.1}]
    set via_half [expr {max($via_half, 0.16)}]
    set low 1e9
    set high -1e9
    dict for {b nets} $band_nets {
        if {[lsearch -exact $nets $net] < 0} continue
        set ty [dict get $track_y $b $net]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        rect via3 [fmt [expr {$xr - $via_half}]] [fmt [expr {$ty - $via_half}]] [fmt [expr {$xr + $via_half}]] [fmt [expr {$ty + $via_half}]]
        attach $b $net $xr
    }
    rect metal4 [fmt [expr {$xr - $riser_width / 2.0}]] [fmt [expr {$low - 0.25}]] [fmt [expr {$xr + $riser_width / 2.0}]] [fmt [expr {$high + 0.25}]]
    set points {}
    dict for {b nets} $band_nets {
        if {[lsearch -exact $nets $net] >= 0} {lappend points [dict get $track_y $b $net]}
    }
    set points [lsort -real $points]
    for {set i 0} {$i < [llength $points]} {incr i} {
        set ty [lindex $points $i]
        via $net via3 [cuts 0.2 0.2 0.06 [expr {2.0 * $via_half}] [expr {2.0 * $via_half}]] [node metal3 $xr $ty] [node metal4 $xr $ty]
        if {$i > 0} {
            set prev [lindex $points [expr {$i - 1}]]
            wire $net metal4 $riser_width [node metal4 $xr $prev] [node metal4 $xr $ty] [expr {$ty - $prev}]
        }
    }
}
set riser_left $riser_edge

# supply straps, vdd then vss, from the cell's bottom to its top
# The level above feeds each strap at both ends.
set strap_x {}
set left_strap [expr {$riser_left - 2.0 * $strap_width - 2.0}]
lappend strap_x $left_strap
foreach xs $inner_straps {lappend strap_x $xs}
lappend strap_x [expr {$right_edge + 2.0}]
set cell_left [expr {$left_strap - 1.0}]
set cell_right [expr {$right_edge + 2.0 + 2.0 * $strap_width + 2.0}]
set cell_bottom -2.0
foreach xs $strap_x {
    foreach net {vdd vss} offset [list 0.0 [expr {$strap_width + 1.0}]] {
        set x0 [expr {$xs + $offset}]
        set xc [expr {$x0 + $strap_width / 2.0}]
        rect metal4 [fmt $x0] [fmt $cell_bottom] [fmt [expr {$x0 + $strap_width}]] [fmt $cell_top]
        set points [list $cell_bottom]
        for {set b 0} {$b < $band_count} {incr b} {
            set ty [dict get $track_y $b $net]
            rect via3 [fmt [expr {$x0 + 0.2}]] [fmt [expr {$ty - $power_width / 2.0 + 0.2}]] [fmt [expr {$x0 + $strap_width - 0.2}]] [fmt [expr {$ty + $power_width / 2.0 - 0.2}]]
            attach $b $net $xc
            via $net via3 [cuts 0.2 0.2 0.06 [expr {$strap_width - 0.4}] [expr {$power_width - 0.4}]] [node metal3 $xc $ty] [node metal4 $xc $ty]
            lappend points $ty
        }
        lappend points $cell_top
        for {set i 1} {$i < [llength $points]} {incr i} {
            set y0 [lindex $points [expr {$i - 1}]]
            set y1 [lindex $points $i]
            wire $net metal4 $strap_width [node metal4 $xc $y0] [node metal4 $xc $y1] [expr {$y1 - $y0}]
        }
        puts $rails "feed $net [node metal4 $xc $cell_bottom]"
        puts $rails "feed $net [node metal4 $xc $cell_top]"
    }
}

# tracks
# vdd and vss run from the left strap to the right one. A port's track runs
# to the cell's left edge and carries its label there, in the lowest band
# that holds it, except ring_out, which is labelled where it starts to keep
# its load small.
set ports {vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out}
set label_at [dict create]
for {set b 0} {$b < $band_count} {incr b} {
    foreach net [dict get $band_nets $b] {
        set xs [lsort -real -unique [dict get $attach $b,$net]]
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        set ty [dict get $track_y $b $net]
        set half [track_half $net]
        set left [expr {$x0 - 0.4}]
        set right [expr {$x1 + 0.4}]
        if {$net eq "vdd" || $net eq "vss"} {
            set left [expr {[lindex $strap_x 0] - 0.5}]
            set right [expr {[lindex $strap_x end] + 2.0 * $strap_width + 1.5}]
        }
        if {[lsearch -exact $ports $net] >= 0 && $net ne "ring_out" && ![dict exists $label_at $net]} {
            set left $cell_left
            dict set label_at $net [list $left $ty]
        }
        if {$net eq "ring_out" && ![dict exists $label_at $net]} {dict set label_at $net [list $left $ty]}
        rect metal3 [fmt $left] [fmt [expr {$ty - $half}]] [fmt $right] [fmt [expr {$ty + $half}]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]
            set xb [lindex $xs $i]
            wire $net metal3 [expr {2.0 * $half}] [node metal3 $xa $ty] [node metal3 $xb $ty] [expr {$xb - $xa}]
        }
    }
}
set index 1
foreach net $ports {
    lassign [dict get $label_at $net] left ty
    box values [fmt $left]um [fmt [expr {$ty - 0.2}]]um [fmt [expr {$left + 0.4}]]um [fmt [expr {$ty + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

# inner nets keep their names for probes
for {set b 0} {$b < $band_count} {incr b} {
    foreach net [dict get $band_nets $b] {
        if {[lsearch -exact $ports $net] >= 0} continue
        set x0 [lindex [lsort -real [dict get $attach $b,$net]] 0]
        set ty [dict get $track_y $b $net]
        box values [fmt [expr {$x0 - 0.3}]]um [fmt [expr {$ty - 0.2}]]um [fmt [expr {$x0 + 0.1}]]um [fmt [expr {$ty + 0.2}]]um
        label $net c metal3
    }
}
close $rails

# write the cell
select top cell
box values 0 0 0 0
save pll_vco
writeall force
gds write pll_vco.gds
puts "pll_vco: [fmt [expr {$cell_right - $cell_left}]] by [fmt [expr {$cell_top - $cell_bottom}]] um, $band_count bands, [llength $risers] risers"
quit -noprompt
