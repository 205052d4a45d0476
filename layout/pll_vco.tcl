# pll_vco drawn from the kit's device generators; run by mk/layout.mk

drc off
snap internal

# start from an empty cell, never from an earlier run's file
file delete -force pll_vco.mag
load pll_vco -silent

# geometry rules of this script, in um
# Every terminal leaves its device as a vertical metal2 stub and lands with a
# via2 on its net's metal3 track in the channel above the devices. Capacitors
# sit above the channel and come down in metal4 with a via3.
set device_gap 1.0
set type_gap 2.6
set track_width 0.5
set track_pitch 0.9
set power_width 1.2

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

# terminal and stub records
set terminals {}
set cap_terminals {}
set row_top 0

proc terminal {net x y} {
    global terminals
    lappend terminals [list $net [fmt $x] [fmt $y]]
}

# Stripes and guards are narrower than a via1, so each via gets its own
# metal1 landing that reaches past the via above and below.
proc via1_at {x y} {
    rect metal1 [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.19}]] [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.19}]]
    rect via1 [fmt [expr {$x - 0.13}]] [fmt [expr {$y - 0.13}]] [fmt [expr {$x + 0.13}]] [fmt [expr {$y + 0.13}]]
}

# transistor
# x is the centre of the guard ring. Even stripes go to xnet, odd ones to ynet.
proc mos {name kind w l nf x xnet ynet gnet bnet} {
    global row_top
    set wf [expr {round(double($w) / $nf * 100.0) / 100.0}]
    set pitch [expr {max($l + 0.29, 0.48)}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
    if {[string match pfet* $kind]} {
        set half_y [expr {$wf / 2.0 + 0.83}]
    } else {
        set half_y [expr {$wf / 2.0 + 0.785}]
    }
    set y [expr {$half_y}]
    box values [fmt [expr {$x - $half_x}]]um 0um [fmt [expr {$x - $half_x}]]um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $wf l $l nf $nf viagl 100
    set row_top [expr {max($row_top, 2.0 * $half_y + 0.4)}]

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
    terminal $gnet [expr {$x + $half_x + 0.5}] $y

    # source and drain straps
    set stripe0 [expr {$x - $nf * $pitch / 2.0}]
    if {$nf == 1} {
        set y_even $y
        set y_odd $y
    } else {
        set y_even [expr {$y - $wf / 4.0}]
        set y_odd [expr {$y + $wf / 4.0}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$stripe0 + $i * $pitch}]
        via1_at $sx [expr {$i % 2 ? $y_odd : $y_even}]
    }
    if {$nf > 1} {
        set last_even [expr {$stripe0 + 2 * ($nf / 2) * $pitch}]
        set last_odd [expr {$stripe0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
        rect metal2 [fmt [expr {$stripe0 - 0.13}]] [fmt [expr {$y_even - 0.2}]] [fmt [expr {$last_even + 0.13}]] [fmt [expr {$y_even + 0.2}]]
        rect metal2 [fmt [expr {$stripe0 + $pitch - 0.13}]] [fmt [expr {$y_odd - 0.2}]] [fmt [expr {$last_odd + 0.13}]] [fmt [expr {$y_odd + 0.2}]]
    }
    terminal $xnet $stripe0 $y_even
    terminal $ynet [expr {$stripe0 + $pitch}] $y_odd

    # body through the left guard
    # Every nfet body is vss, so vss is the cell's one substrate tie.
    set yb [expr {2.0 * $half_y - 0.5}]
    via1_at [expr {$x - $half_x}] $yb
    terminal $bnet [expr {$x - $half_x}] $yb
    return [list [expr {$x - $half_x}] [expr {$x + $half_x}] [expr {2.0 * $half_y}]]
}

# high-resistance poly in series segments, both ends on top
proc poly_resistor {name l segments x anet bnet body} {
    global row_top
    set ls [expr {round(double($l) / $segments * 100.0) / 100.0}]
    set half_x [expr {$segments * 1.89 / 2.0 + 0.325}]
    set half_y [expr {$ls / 2.0 + 2.645}]
    box values [fmt [expr {$x - $half_x}]]um 0um [fmt [expr {$x - $half_x}]]um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $ls nx $segments viagl 100
    set row_top [expr {max($row_top, 2.0 * $half_y + 0.4)}]
    set y $half_y
    set pad_low [expr {$ls / 2.0 + 0.4}]
    set pad_high [expr {$ls / 2.0 + 1.95}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x0 [expr {$x + ($i - ($segments - 1) / 2.0) * 1.89}]
        set x1 [expr {$x0 + 1.89}]
        if {$i % 2} {
            rect metal1 [fmt $x0] [fmt [expr {$y + $pad_low}]] [fmt $x1] [fmt [expr {$y + $pad_high}]]
        } else {
            rect metal1 [fmt $x0] [fmt [expr {$y - $pad_high}]] [fmt $x1] [fmt [expr {$y - $pad_low}]]
        }
    }
    set ya [expr {$y + $ls / 2.0 + 1.2}]
    set xa [expr {$x - ($segments - 1) / 2.0 * 1.89}]
    set xb [expr {$x + ($segments - 1) / 2.0 * 1.89}]
    via1_at $xa $ya
    via1_at $xb $ya
    terminal $anet $xa $ya
    terminal $bnet $xb $ya
    set yb [expr {2.0 * $half_y - 0.5}]
    via1_at [expr {$x - $half_x}] $yb
    terminal $body [expr {$x - $half_x}] $yb
    return [list [expr {$x - $half_x}] [expr {$x + $half_x}] [expr {2.0 * $half_y}]]
}

# MIM capacitor column, top plate first
proc mim {name side units x} {
    global cap_terminals
    set half_x [expr {$side / 2.0 + 0.93}]
    lappend cap_terminals [list $name $side $units $x]
    return [expr {$x + 2.0 * $half_x}]
}

# row placement
# A row item is {name kind w l nf xnet ynet gnet bnet}. For a resistor, nf
# counts its segments, xnet and ynet are its ends and gnet its body.
set cursor 0.0
set last_type ""
set well_groups {}
set well_start ""
set well_top 0

set device_left [dict create]

proc place {items} {
    global cursor last_type device_gap type_gap well_groups well_start well_top device_left
    foreach item $items {
        lassign $item name kind w l nf xnet ynet gnet bnet
        if {[string match pfet* $kind]} {set type p} elseif {[string match res* $kind]} {set type r} else {set type n}
        if {$last_type eq ""} {
            set gap 0.0
        } elseif {$type eq $last_type && $type ne "r"} {
            set gap $device_gap
        } else {
            set gap $type_gap
        }
        if {$type ne "p" && $well_start ne ""} {
            lappend well_groups [list $well_start $cursor $well_top]
            set well_start ""
        }
        if {$type eq "r"} {
            set half_x [expr {$nf * 1.89 / 2.0 + 0.325}]
            set x [expr {$cursor + $gap + $half_x}]
            set extent [poly_resistor $name $l $nf $x $xnet $ynet $gnet]
        } else {
            set pitch [expr {max($l + 0.29, 0.48)}]
            set half_x [expr {$nf * $pitch / 2.0 + 0.57}]
            set x [expr {$cursor + $gap + $half_x}]
            set extent [mos $name $kind $w $l $nf $x $xnet $ynet $gnet $bnet]
        }
        if {$type eq "p"} {
            if {$well_start eq ""} {
                set well_start [lindex $extent 0]
                set well_top 0
            }
            set well_top [expr {max($well_top, [lindex $extent 2])}]
        }
        dict set device_left $name [lindex $extent 0]
        set cursor [expr {[lindex $extent 1] + 0.7}]
        set last_type $type
    }
}

# band decode
set decode {}
foreach k {4 3 2 1 0} {
    lappend decode [list Mbd${k}n nfet_01v8 0.42 0.15 1 vss en$k band$k vss]
    lappend decode [list Mbe${k}n nfet_01v8 0.42 0.15 1 vss enb$k en$k vss]
}
foreach k {4 3 2 1 0} {
    lappend decode [list Mbd${k}p pfet_01v8 0.84 0.15 1 vdd en$k band$k vdd]
    lappend decode [list Mbe${k}p pfet_01v8 0.84 0.15 1 vdd enb$k en$k vdd]
}

# ring stages, bank switches and keepers, tap buffers
# Everything on p1 to p3 sits in one stretch of the row, under the
# capacitors, so the three ring tracks stay short. Each stage's bank sits
# under its own capacitors, because the bottom plates' wiring loads the ring
# through the keepers at the fast bands.
set switch_width {4 12.8 3 3 6.4 2 2 3.2 1 1 1.6 1 0 0.8 1}
set starve_p {}
set ring_p {}
set ring_n {}
set starve_n {}
foreach k {1 2 3} {
    set in p[expr {$k == 1 ? 3 : $k - 1}]
    lappend starve_p [list Mps$k pfet_01v8_lvt 360 0.35 72 vdd a$k vbp vdd]
    lappend ring_p [list Mpw$k pfet_01v8 80 0.15 16 a$k p$k $in vdd]
    lappend ring_n [list Mnw$k nfet_01v8 30 0.15 6 b$k p$k $in vss]
    lappend starve_n [list Mns$k nfet_01v8 180 0.3 36 vss b$k vbn vss]
}
# Each tap's four devices sit together to keep t1 to t3 short.
set taps {}
set taps_p {}
set taps_n {}
foreach k {1 2 3} {
    set u [expr {$k == 3 ? "ring_out" : "u$k"}]
    lappend taps [list Mt${k}ap pfet_01v8 1.85 0.15 1 vdd t$k p$k vdd]
    lappend taps [list Mt${k}bp pfet_01v8 2.4 0.15 1 vdd $u t$k vdd]
    lappend taps [list Mt${k}bn nfet_01v8 1.2 0.15 1 vss $u t$k vss]
    lappend taps [list Mt${k}an nfet_01v8 1.15 0.15 1 vss t$k p$k vss]
}
foreach k {1 2} {
    lappend taps_p [list Mdl${k}p pfet_01v8 4 0.15 1 vdd z$k u$k vdd]
    lappend taps_n [list Mdl${k}n nfet_01v8 2 0.15 1 vss z$k u$k vss]
}

set bank {}
foreach k {1 2 3} {
    foreach {j w nf} $switch_width {
        lappend bank [list Mkp${k}_$j pfet_01v8 0.42 0.5 1 p$k c${k}_$j en$j vdd]
    }
    foreach {j w nf} $switch_width {
        lappend bank [list Mkn${k}_$j nfet_01v8 0.42 0.5 1 p$k c${k}_$j enb$j vss]
        lappend bank [list Msw${k}_$j nfet_01v8 $w 0.15 $nf vss c${k}_$j en$j vss]
    }
}

# bias inputs, fixed share, V-to-I, starving mirror
set bias_p {
    {Mpr pfet_01v8_lvt 16 4 2 vdd ibias_ring ibias_ring vdd}
    {Mpv pfet_01v8_lvt 32 8 4 vdd ibias_vi ibias_vi vdd}
    {Mpf pfet_01v8_lvt 384 4 40 vdd nfix ibias_ring vdd}
    {Mpvr pfet_01v8_lvt 128 8 16 vdd vref ibias_vi vdd}
    {Mpvt pfet_01v8_lvt 960 4 96 vdd ntail ibias_vi vdd}
    {Mpd pfet_01v8_lvt 320 0.5 32 vdd vbp vbp vdd}
    {Mpn pfet_01v8_lvt 450 0.5 45 vdd vbn vbp vdd}
}
# The reference filter is drawn with 10 um fingers in place of the
# schematic's 40 um devices, to keep the row's height.
set bias_n {
    {Mnf nfet_01v8 192 8 24 vss nfix nfix vss}
    {Mnf2 nfet_01v8 192 8 24 vss vbp nfix vss}
    {Mcref nfet_01v8_lvt 240 8 24 vss vss vref vss}
    {Mnt nfet_01v8 384 4 40 vss ntail ntail vss}
    {Mnt1 nfet_01v8 384 4 40 vss s1 ntail vss}
    {Mnt2 nfet_01v8 384 4 40 vss s2 ntail vss}
    {Mi1 nfet_01v8_lvt 200 0.18 40 s1 vbp vctrl vss}
    {Mi2 nfet_01v8_lvt 200 0.18 40 s2 vdd vref vss}
    {Mnd nfet_01v8 164 1 16 vss vbn vbn vss}
}
# Resistors wider than 1.41 um are chains of 1.41 um side by side.
set bias_r {
    {Rref_a res_high_po 1.41 194 20 vref vss vss}
    {Rref_b res_high_po 1.41 194 20 vref vss vss}
    {Rs_a res_high_po 1.41 9.6 2 s1 s2 vss}
    {Rs_b res_high_po 1.41 9.6 2 s1 s2 vss}
    {Rs_c res_high_po 1.41 9.6 2 s1 s2 vss}
    {Rs_d res_high_po 1.41 9.6 2 s1 s2 vss}
    {Rs_e res_high_po 1.41 9.6 2 s1 s2 vss}
    {Rs_f res_high_po 1.41 9.6 2 s1 s2 vss}
}

place $decode
place $starve_p
set ring_start $cursor
place $ring_p
place $taps
place $taps_p
place $taps_n
place $ring_n
place $bank
set ring_end $cursor
place $starve_n
place $bias_p
place $bias_n
place $bias_r
set row_end $cursor
if {$well_start ne ""} {lappend well_groups [list $well_start $cursor $well_top]}

foreach group $well_groups {
    lassign $group x0 x1 top
    rect nwell [fmt [expr {$x0 - 0.6}]] -0.6 [fmt [expr {$x1 - 0.1}]] [fmt [expr {$top + 0.6}]]
}

# capacitors
# Each stage's bank columns above its keepers and switches, bias decoupling
# above the V-to-I.
set cap_x $ring_start
foreach k {1 2 3} {
    foreach {j units} {4 16 3 8 2 4 1 2 0 1} {
        if {$j == 4} {set cap_x [expr {max($cap_x, [dict get $device_left Mkp${k}_$j])}]}
        set left $units
        set column 0
        while {$left > 0} {
            set n [expr {min($left, 8)}]
            set cap_x [mim Cb${k}_${j}_$column 3.5 $n $cap_x]
            set cap_x [expr {$cap_x + 1.5}]
            incr left -$n
            incr column
        }
    }
}
set cap_x [expr {max($cap_x, $ring_end)}]
set cap_x [mim Cbp 10 1 $cap_x]
set cap_x [expr {$cap_x + 1.5}]
set cap_x [mim Cbn 10 1 $cap_x]

set cap_nets [dict create]
foreach k {1 2 3} {
    foreach j {4 3 2 1 0} {
        foreach column {0 1} {dict set cap_nets Cb${k}_${j}_$column [list p$k c${k}_$j]}
    }
}
dict set cap_nets Cbp {vdd vbp}
dict set cap_nets Cbn {vbn vss}

# tracks
# Ring nodes come first, next to the devices, then the taps' inner nodes,
# whose stubs would otherwise reach far up the channel and double their load.
# vdd and vss are wider.
set nets {p1 p2 p3 t1 t2 t3}
foreach t $terminals {
    set net [lindex $t 0]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}
foreach c $cap_terminals {
    foreach net [dict get $cap_nets [lindex $c 0]] {
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
}
set track_y [dict create]
set y [expr {$row_top + 1.5}]
foreach net $nets {
    set half [expr {($net eq "vdd" || $net eq "vss") ? $power_width / 2.0 : $track_width / 2.0}]
    set y [expr {$y + $half}]
    dict set track_y $net [fmt $y]
    set y [expr {$y + $half + $track_pitch - $track_width}]
    if {[string match {p[123]} $net]} {set y [expr {$y + $ring_gap}]}
}
set channel_top [expr {$y + 1.5}]

# stubs from the devices
set span [dict create]
proc widen {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x0 x1
        dict set span $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach t $terminals {
    lassign $t net x y
    set ty [dict get $track_y $net]
    rect metal2 [fmt [expr {$x - 0.14}]] [fmt [expr {$y - 0.18}]] [fmt [expr {$x + 0.14}]] [fmt [expr {$ty + 0.19}]]
    rect via2 [fmt [expr {$x - 0.14}]] [fmt [expr {$ty - 0.14}]] [fmt [expr {$x + 0.14}]] [fmt [expr {$ty + 0.14}]]
    widen $net $x
}

# capacitor columns and their stubs
# The generator leaves each column's plates on metal4: the top plate over the
# capacitor's centre line, the bottom plate in a strip on its right.
set cap_base [expr {$channel_top + 1.0}]
foreach c $cap_terminals {
    lassign $c name side units x
    set pitch [expr {$side + 1.6}]
    set half_x [expr {$side / 2.0 + 0.93}]
    set origin_x [expr {$x + $half_x}]
    set origin_y [expr {$cap_base + $units * $pitch / 2.0}]
    # The generator's fixed box is its top unit only.
    set fixed_low [expr {($units - 1) / 2.0 * $pitch - ($side / 2.0 + 0.2)}]
    box values [fmt [expr {$origin_x - $half_x}]]um [fmt [expr {$origin_y + $fixed_low}]]um [fmt [expr {$origin_x - $half_x}]]um [fmt [expr {$origin_y + $fixed_low}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny $units
    lassign [dict get $cap_nets $name] top bottom
    set row0 [expr {$origin_y - ($units - 1) / 2.0 * $pitch}]
    set x_top [expr {$origin_x - 0.73}]
    set x_bottom [expr {$origin_x + $side / 2.0 + 0.67}]
    foreach {net xs} [list $top $x_top $bottom $x_bottom] {
        set ty [dict get $track_y $net]
        rect metal4 [fmt [expr {$xs - 0.25}]] [fmt [expr {$ty - 0.25}]] [fmt [expr {$xs + 0.25}]] [fmt [expr {$row0}]]
        rect via3 [fmt [expr {$xs - 0.16}]] [fmt [expr {$ty - 0.16}]] [fmt [expr {$xs + 0.16}]] [fmt [expr {$ty + 0.16}]]
        widen $net $xs
    }
}

# ring nodes of equal length
set ring_low 1e9
set ring_high -1e9
foreach net {p1 p2 p3} {
    lassign [dict get $span $net] x0 x1
    set ring_low [expr {min($ring_low, $x0)}]
    set ring_high [expr {max($ring_high, $x1)}]
}
foreach net {p1 p2 p3} {dict set span $net [list $ring_low $ring_high]}

# tracks, with the ports labelled at the left end
set ports {vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out}
# ring_out is labelled where it starts, to keep its load small
set edge_ports [lrange $ports 0 end-1]
set track_left [dict create]
foreach net $nets {
    lassign [dict get $span $net] x0 x1
    set ty [dict get $track_y $net]
    set half [expr {($net eq "vdd" || $net eq "vss") ? $power_width / 2.0 : $track_width / 2.0}]
    set left [expr {$x0 - 0.4}]
    if {[lsearch -exact $edge_ports $net] >= 0} {set left -3.0}
    dict set track_left $net $left
    rect metal3 [fmt $left] [fmt [expr {$ty - $half}]] [fmt [expr {$x1 + 0.4}]] [fmt [expr {$ty + $half}]]
}
set index 1
foreach net $ports {
    set ty [dict get $track_y $net]
    set left [dict get $track_left $net]
    box values [fmt $left]um [fmt [expr {$ty - 0.2}]]um [fmt [expr {$left + 0.4}]]um [fmt [expr {$ty + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

# inner nets keep their names for probes
foreach net $nets {
    if {[lsearch -exact $ports $net] >= 0} continue
    lassign [dict get $span $net] x0 x1
    set ty [dict get $track_y $net]
    box values [fmt [expr {$x0 - 0.3}]]um [fmt [expr {$ty - 0.2}]]um [fmt [expr {$x0 + 0.1}]]um [fmt [expr {$ty + 0.2}]]um
    label $net c metal3
}

# write the cell
select top cell
box values 0 0 0 0
save pll_vco
writeall force
gds write pll_vco.gds
puts "pll_vco: [fmt $row_end] um row, channel top [fmt $channel_top] um"
quit -noprompt
