# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cells.tcl
# draws the cells named in $CELLS and writes build/layout/CELL.gds

# pump

proc pump_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a contact area with the metals on both sides grown around it
proc pump_via {cut below above x1 y1 x2 y2 {grow 0.06}} {
    pump_rect $cut $x1 $y1 $x2 $y2
    pump_rect $below [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    pump_rect $above [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}

proc pump_place {name gencell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200) - ($x1 + $x2) / 2}]i
    move n [expr {round($y * 200) - ($y1 + $y2) / 2}]i
    select clear
}

# m2 stub from a terminal at (x, y) to its net's m4 track
proc pump_stub {net x y {width 0.4}} {
    set track $::pump_track($net)
    lappend ::pump_span($net) $y
    set half [expr {$width / 2.0}]
    pump_rect m2 [expr {$track - 0.3}] [expr {$y - $half}] $x [expr {$y + $half}]
    pump_rect m2 [expr {$track - 0.3}] [expr {$y - 0.3}] [expr {$track + 0.3}] [expr {$y + 0.3}]
    pump_via via2 m2 m3 [expr {$track - 0.2}] [expr {$y - 0.2}] [expr {$track + 0.2}] [expr {$y + 0.2}] 0.1
    pump_via via3 m3 m4 [expr {$track - 0.2}] [expr {$y - 0.2}] [expr {$track + 0.2}] [expr {$y + 0.2}] 0.1
}

# li tap line to its track: mcon, via1 and a stub
proc pump_tap {net x y} {
    pump_rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pump_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    pump_via via1 m1 m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.07
    pump_stub $net $x $y
}

# substrate ring at VSS, given by the centre lines of its contacts
proc pump_ring {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mvsubconn_guard_draw

    # widen the top and bottom taps, whose thick-oxide layer is narrower than hvi.1 otherwise
    foreach y [list $y1 $y2] {
        pump_rect mvpsd $x1 [expr {$y + 0.085}] $x2 [expr {$y + 0.3}]
        pump_rect mvpsd $x1 [expr {$y - 0.3}] $x2 [expr {$y - 0.085}]
    }
    pump_tap VSS [expr {$x1 + 0.6}] $y1
}

# a g5v0d10v5 transistor in its own guard ring, gate contacts on top only
proc pump_mos {name type x y w nf gate drain source body} {
    pump_place $name sky130_fd_pr__${type}_g5v0d10v5 $x $y w $w l 0.5 nf $nf guard 1 botc 0
    set pitch 0.79
    set ring [expr {$nf * $pitch / 2.0 + 0.665}]
    if {$type eq "pfet"} {
        set centre [expr {$y - 0.18}]
        set ringy [expr {$y - $w / 2.0 - 0.835}]
    } else {
        set centre [expr {$y - 0.155}]
        set ringy [expr {$y - $w / 2.0 - 0.81}]
    }
    if {$w >= 4} {
        set band {0.8 2.8}
    } else {
        set band {0.1 0.7}
    }
    lassign $band inner outer

    # gates joined on m1 above the channel
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set gy1 [expr {$centre + $w / 2.0 + 0.155}]
    set gy2 [expr {$gy1 + 0.28}]
    set gx [expr {$x - $ring - 0.9}]
    pump_rect m1 [expr {$gx - 0.18}] $gy1 [expr {$last + 0.2}] $gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    pump_via via1 m1 m2 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}] 0.07
    pump_stub $gate $gx $gy

    # sources on even strips, drains on odd ones
    set dy1 [expr {$centre + $inner}]
    set dy2 [expr {$centre + $outer}]
    set sy1 [expr {$centre - $outer}]
    set sy2 [expr {$centre - $inner}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            lassign [list $dy1 $dy2] y1 y2
        } else {
            lassign [list $sy1 $sy2] y1 y2
        }
        pump_rect m1 [expr {$sx - 0.18}] $y1 [expr {$sx + 0.18}] $y2
        pump_rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.05}] [expr {$sx + 0.13}] [expr {$y2 - 0.05}]
    }
    set right [expr {$x + $nf * $pitch / 2.0 + 0.2}]
    pump_rect m2 [expr {$x - $ring}] $dy1 $right $dy2
    pump_rect m2 [expr {$x - $ring}] $sy1 $right $sy2
    pump_stub $drain [expr {$x - $ring}] [expr {($dy1 + $dy2) / 2.0}] [expr {$outer - $inner}]
    pump_stub $source [expr {$x - $ring}] [expr {($sy1 + $sy2) / 2.0}] [expr {$outer - $inner}]

    pump_tap $body [expr {$x - $ring + 0.6}] $ringy
}

# boost capacitor: top plate left by an m4 tongue, bottom plate down by an m3 tab
proc pump_boost {name x y size top bottom} {
    pump_place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
    set half [expr {$size / 2.0}]
    set edge [expr {$x - $half - 0.535}]
    set ty [expr {$y + $half / 2.0}]
    set vx [expr {$x - $half - 3.5}]
    pump_rect m4 [expr {$vx - 0.3}] [expr {$ty - 0.75}] [expr {$edge + 0.005}] [expr {$ty + 0.75}]
    pump_via via3 m3 m4 [expr {$vx - 0.2}] [expr {$ty - 0.2}] [expr {$vx + 0.2}] [expr {$ty + 0.2}] 0.1
    pump_via via2 m2 m3 [expr {$vx - 0.2}] [expr {$ty - 0.2}] [expr {$vx + 0.2}] [expr {$ty + 0.2}] 0.1
    pump_stub $top $vx $ty

    set by [expr {$y - $half - 1.7}]
    set bx [expr {$x + $half}]
    pump_rect m3 [expr {$bx - 1.5}] [expr {$by - 0.8}] [expr {$x + $half + 0.93}] [expr {$y - $half}]
    pump_via via2 m2 m3 [expr {$bx - 0.2}] [expr {$by - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}] 0.1
    pump_stub $bottom $bx $by
}

# one flying unit: top plate out to the left, bottom plate contact on the right, each up to its bus
proc pump_unit {name x y top bottom} {
    # lmax lifts the generator's 30 um limit on l
    pump_place $name sky130_fd_pr__cap_mim_m3_1 $x $y w 30 l 83 lmax 83
    set ty [expr {$y + $::pump_bus($top)}]
    set by [expr {$y + $::pump_bus($bottom)}]

    # the top-plate via stands beside the plate, because Magic refuses a via4 over the MIM contact
    pump_rect m4 [expr {$x - 18.2}] [expr {$ty - 1.0}] [expr {$x - 15.53}] [expr {$ty + 1.0}]
    pump_rect via4 [expr {$x - 17.99}] [expr {$ty - 0.59}] [expr {$x - 16.81}] [expr {$ty + 0.59}]
    pump_rect m4 [expr {$x + 14.6}] [expr {$by - 1.0}] [expr {$x + 16.6}] [expr {$by + 1.0}]
    pump_rect via4 [expr {$x + 15.01}] [expr {$by - 0.59}] [expr {$x + 16.19}] [expr {$by + 0.59}]
}

# shorted dummy: m4 joins the top plate to the bottom plate contact on the right
proc pump_dummy {name x y w l} {
    pump_place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l lmax 83
    set edge [expr {$x - 0.73 + $w / 2.0}]
    pump_rect m4 [expr {$edge - 0.3}] [expr {$y - $l / 2.0 + 0.2}] [expr {$edge + 1.3}] [expr {$y + $l / 2.0 - 0.2}]
}

proc pump_label {net x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c metal4
    port make $index
}

proc draw_pump {} {
    tech unlock *
    snap internal

    # m4 tracks: phase spines left of the array, top plates and switch nets right of it.
    # fa1, ta1, fb2 and tb2 swing against fb1, tb1, fa2 and ta2, so VSS runs between
    # the two pairs of top-plate spines and each spine's neighbour swings with it
    array unset ::pump_span
    set x -21
    foreach net {fb1 fa2 fa1 fb2} {
        set ::pump_track($net) $x
        set x [expr {$x + 3}]
    }
    set x 158
    foreach net {tb1 ta2 VSS ta1 tb2 gb1 ga2 bb mid vout VDD ba ga1 gb2} {
        set ::pump_track($net) $x
        set x [expr {$x + 3}]
    }
    foreach {net offset} {ta1 22.5 fa1 7.5 tb2 -7.5 fb2 -22.5 tb1 22.5 fb1 7.5 ta2 -7.5 fa2 -22.5} {
        set ::pump_bus($net) $offset
    }

    # flying capacitors: 4 x 4 common-centroid array, rows listed from the top.
    # the outer rows hold C2 and C5 and the inner rows C1 and C6, so each row is of one
    # phase and its m5 buses cross only plates of that phase
    set units {C1 {ta1 fa1} C2 {tb1 fb1} C5 {ta2 fa2} C6 {tb2 fb2}}
    set pattern {{C2 C5 C2 C5} {C1 C6 C1 C6} {C6 C1 C6 C1} {C5 C2 C5 C2}}
    set count {C1 0 C2 0 C5 0 C6 0}
    set buses {}
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {43 + 86 * (3 - $row)}]
        set reach {}
        for {set col 0} {$col < 4} {incr col} {
            set name [lindex $pattern $row $col]
            lassign [dict get $units $name] top bottom
            set x [expr {18 + 36 * $col}]
            pump_unit "${name}_[dict get $count $name]" $x $y $top $bottom
            dict incr count $name

            # top plates run right to their spines, bottom plates left to theirs
            if {![dict exists $reach $top]} {
                dict set reach $top [expr {$x - 17.4}]
            }
            dict set reach $bottom [expr {$x + 15.6}]
        }

        # each bus ends at the farthest unit of its net
        dict for {net end} $reach {
            set by [expr {$y + $::pump_bus($net)}]
            set tx $::pump_track($net)
            lappend buses [list $net $by [expr {min($end, $tx) - 1.5}] [expr {max($end, $tx) + 1.5}]]
            pump_rect via4 [expr {$tx - 0.59}] [expr {$by - 0.59}] [expr {$tx + 0.59}] [expr {$by + 0.59}]
            lappend ::pump_span($net) $by
        }
    }

    # equal m5 per net: the shorter bus of each net is stretched away from its track,
    # over the other capacitor of the same phase in that row
    foreach bus $buses {
        lassign $bus net by x1 x2
        dict lappend length $net [expr {$x2 - $x1}]
    }
    foreach kind {{ta1 tb1 ta2 tb2} {fa1 fb1 fa2 fb2}} {
        set longest 0
        foreach net $kind {
            set longest [expr {max($longest, [tcl::mathop::+ {*}[dict get $length $net]])}]
        }
        foreach net $kind {
            dict set stretch $net [expr {$longest - [tcl::mathop::+ {*}[dict get $length $net]]}]
        }
    }
    foreach bus $buses {
        lassign $bus net by x1 x2
        if {$x2 - $x1 == [tcl::mathfunc::min {*}[dict get $length $net]]} {
            if {$::pump_track($net) > ($x1 + $x2) / 2.0} {
                set x1 [expr {$x1 - [dict get $stretch $net]}]
            } else {
                set x2 [expr {$x2 + [dict get $stretch $net]}]
            }
        }
        pump_rect m5 $x1 [expr {$by - 1.0}] $x2 [expr {$by + 1.0}]
    }

    # dummy ring: 5 um strips and corners at the array's own plate spacing
    set columns {{-5.5 5} {18 30} {54 30} {90 30} {126 30} {149.5 5}}
    set rows {{348 5} {301 83} {215 83} {129 83} {43 83} {-4 5}}
    set index 0
    foreach row $rows {
        lassign $row y l
        foreach column $columns {
            lassign $column x w
            if {$w == 30 && $l == 83} {
                continue
            }
            pump_dummy "D_$index" $x $y $w $l
            incr index
        }
    }

    # dummy bottom plates joined on m3 along the outer edge, tied to the top of the VSS track
    set vss $::pump_track(VSS)
    pump_rect m3 -8.93 -6.7 -8.43 350.7
    pump_rect m3 152.43 -6.7 152.93 350.7
    pump_rect m3 -8.93 -6.7 152.93 -6.2
    pump_rect m3 -8.93 350.2 [expr {$vss + 0.3}] 350.7
    pump_via via3 m3 m4 [expr {$vss - 0.2}] 349.9 [expr {$vss + 0.2}] 350.3 0.1
    pump_rect m4 [expr {$vss - 0.75}] 339 [expr {$vss + 0.75}] 350.4

    # switches in one column, stage 1 above the deep n-well and stage 2 below it
    set x 215
    pump_boost C3 $x 326 22 ga1 ba
    pump_mos M5 pfet $x 302 2 1 gb1 ga1 VSS VSS
    pump_mos M3 pfet $x 289 10 4 ga1 ta1 VSS VSS
    pump_mos M4 pfet $x 271 10 4 gb1 tb1 VSS VSS
    pump_mos M6 pfet $x 258 2 1 ga1 gb1 VSS VSS
    pump_ring [expr {$x - 8}] 253 [expr {$x + 8}] 307.5
    pump_boost C4 $x 238 22 gb1 bb

    # isolated p-wells at mid and vout, split by an n-well strip
    box values [expr {$x - 7}]um 139um [expr {$x + 7}]um 217um
    sky130::mvdeep_nwell_draw
    pump_rect nwell [expr {$x - 7}] 176.5 [expr {$x + 7}] 179.5
    pump_tap VDD [expr {$x - 7.03 + 0.6}] 138.97
    pump_mos M1 nfet $x 207 10 6 tb1 ta1 mid mid
    pump_mos M2 nfet $x 191 10 6 ta1 tb1 mid mid
    pump_mos M7 nfet $x 165 10 6 tb2 ta2 vout vout
    pump_mos M8 nfet $x 149 10 6 ta2 tb2 vout vout
    pump_ring [expr {$x - 10.05}] 136 [expr {$x + 10.05}] 220

    pump_boost C7 $x 126 11 ga2 gb1
    pump_mos M11 pfet $x 109 2 1 gb2 ga2 mid VSS
    pump_mos M9 pfet $x 96 10 6 ga2 ta2 mid VSS
    pump_mos M10 pfet $x 78 10 6 gb2 tb2 mid VSS
    pump_mos M12 pfet $x 65 2 1 ga2 gb2 mid VSS
    pump_ring [expr {$x - 8}] 60 [expr {$x + 8}] 114
    pump_boost C8 $x 50 11 gb2 ga1

    # tracks only as long as their taps. the four top-plate spines share one span, and
    # so do the phase spines, which go on up to their ports
    set ports {fa1 fb1 fa2 fb2 ba bb vout mid VDD VSS}
    foreach group {{ta1 tb1 ta2 tb2} {fa1 fb1 fa2 fb2}} {
        set ys {}
        foreach net $group {
            lappend ys {*}$::pump_span($net)
        }
        foreach net $group {
            set ::pump_span($net) $ys
        }
    }
    foreach {net x} [array get ::pump_track] {
        set ys [lsort -real $::pump_span($net)]
        set y1 [expr {[lindex $ys 0] - 1}]
        set y2 [expr {[lindex $ys end] + 1}]
        if {$net in $ports} {
            set y2 340
        }
        pump_rect m4 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] $y2
    }

    # ports at the top of their tracks
    set index 1
    foreach net {fa1 fb1 fa2 fb2 ba bb vout mid VDD VSS} {
        set tx $::pump_track($net)
        pump_label $net [expr {$tx - 0.75}] 338 [expr {$tx + 0.75}] 340 $index
        incr index
    }
    tech revert
}

# clkgen

proc clkgen_i {v} {
    return [expr {int(round($v * 200.0))}]
}

proc clkgen_min {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc clkgen_max {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc clkgen_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [clkgen_i $x1] [clkgen_i $y1] [clkgen_i $x2] [clkgen_i $y2]
    paint $layer
}

proc clkgen_snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# one cut with its landing on the metal below and the metal above, each given as half sizes
proc clkgen_cut {x y cut half below below_x below_y above above_x above_y} {
    set x [clkgen_snap $x]
    set y [clkgen_snap $y]
    clkgen_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    clkgen_rect $below [expr {$x - $below_x}] [expr {$y - $below_y}] [expr {$x + $below_x}] [expr {$y + $below_y}]
    clkgen_rect $above [expr {$x - $above_x}] [expr {$y - $above_y}] [expr {$x + $above_x}] [expr {$y + $above_y}]
}

proc clkgen_via1 {x y} {
    clkgen_cut $x $y via1 0.13 m1 0.13 0.165 m2 0.165 0.13
}

proc clkgen_via2 {x y} {
    clkgen_cut $x $y via2 0.14 m2 0.14 0.185 m3 0.165 0.165
}

proc clkgen_via3 {x y} {
    clkgen_cut $x $y via3 0.16 m3 0.16 0.19 m4 0.165 0.165
}

# via from a gate bar up to m3, its m1 along the bar
proc clkgen_gatevia {x y} {
    set x [clkgen_snap $x]
    set y [clkgen_snap $y]
    clkgen_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    clkgen_rect m1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    clkgen_rect m2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    clkgen_via2 $x $y
}

# stacked vias from m1 up to m3 or m4
proc clkgen_stack {x y top} {
    clkgen_via1 $x $y
    clkgen_via2 $x $y
    if {$top == 4} {
        clkgen_via3 $x $y
        clkgen_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# vertical m3 wire and horizontal m2 wire, 0.4 wide
proc clkgen_m3v {x y1 y2} {
    clkgen_rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc clkgen_m2h {y x1 x2} {
    clkgen_rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# tap ring on the centre line x1 y1 x2 y2, with metal on the sides listed
proc clkgen_ring {x1 y1 x2 y2 tap metal} {
    set contact [dict get {psd psc nsd nsc mvpsd mvpsc mvnsd mvnsc} $tap]
    set sides [dict create b [list $x1 $y1 $x2 $y1] t [list $x1 $y2 $x2 $y2] \
        l [list $x1 $y1 $x1 $y2] r [list $x2 $y1 $x2 $y2]]
    dict for {side line} $sides {
        lassign $line a b c d
        clkgen_rect $tap [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        clkgen_rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        clkgen_rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        if {[string first $side $metal] >= 0} {
            clkgen_rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
            clkgen_rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        }
    }
}

# one transistor from the kit's generator, diffusion centred at x y, with
# its gate contacts above (up 1) or below (up 0); gives the source and drain
# strip positions and the gate pad line
proc clkgen_mos {kind w l nf x y up} {
    global clkgen_cells
    set model [dict get {n nfet_01v8 p pfet_01v8 nh nfet_g5v0d10v5 ph pfet_g5v0d10v5} $kind]
    set key "$model $w $l $nf $up"
    if {![info exists clkgen_cells($key)]} {
        set clkgen_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $up botc [expr {1 - $up}]]
    }
    box values [clkgen_i $x] [clkgen_i $y] [clkgen_i $x] [clkgen_i $y]
    select cell [getcell $clkgen_cells($key) child 0 0]

    # the generator centres its bounding box, not the diffusion: move the
    # device so that the diffusion is centred at x y
    lassign [box values] bx1 by1 bx2 by2
    set margin [expr {[string index $kind 0] eq "p" ? 0.31 : 0.13}]
    if {$up} {
        set yd [expr {$by1 / 200.0 + $margin + $w / 2.0}]
    } else {
        set yd [expr {$by2 / 200.0 - $margin - $w / 2.0}]
    }
    set shift [clkgen_i [expr {$y - $yd}]]
    if {$shift > 0} {move n $shift}
    if {$shift < 0} {move s [expr {-$shift}]}
    set x [expr {($bx1 + $bx2) / 400.0}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set reach [expr {[string index $kind 0] eq "p" ? 0.32 : 0.275}]
    set sign [expr {$up ? 1 : -1}]
    set gy [expr {$y + $sign * ($w / 2.0 + $reach)}]
    set half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0 + 0.1}]
    set gx1 [expr {$x - ($nf / 2.0 - 0.5) * $pitch - $half}]
    set gx2 [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $half}]
    return [dict create strips $strips gy $gy gx1 $gx1 gx2 $gx2]
}

# connect one device of a row to its columns: strips run toward the channel
# (sign -1 from a row above it, +1 from a row below), drains and non-rail
# sources meet m2 straps there, and the gate bar reaches the gate column
proc clkgen_wire {dev edge sign rail d g s cols} {
    global clkgen_tracks
    set ystrap(d) [expr {$edge + $sign * 0.7}]
    set ystrap(s) [expr {$edge + $sign * 1.4}]
    set yrail [expr {$edge + $sign * 2.2}]
    set strips [dict get $dev strips]
    set net(d) $d
    set net(s) $s
    set ends(d) {}
    set ends(s) {}
    set k 0
    foreach x $strips {
        set t [expr {$k % 2 ? "s" : "d"}]
        incr k
        if {$net($t) eq $rail} {
            clkgen_rect m1 [expr {$x - 0.115}] [expr {$edge - $sign * 0.1}] [expr {$x + 0.115}] $yrail
            continue
        }
        clkgen_rect m1 [expr {$x - 0.115}] [expr {$edge - $sign * 0.1}] [expr {$x + 0.115}] \
            [expr {$ystrap($t) + $sign * 0.2}]
        clkgen_via1 $x $ystrap($t)
        lappend ends($t) $x
    }
    foreach t {d s} {
        if {$ends($t) eq ""} continue
        set col [dict get $cols $t]
        set xs [concat $ends($t) $col]
        clkgen_m2h $ystrap($t) [expr {[clkgen_min $xs] - 0.2}] [expr {[clkgen_max $xs] + 0.2}]
        clkgen_via2 $col $ystrap($t)
        lappend clkgen_tracks($net($t)) [list $col $ystrap($t)]
    }
    set col [dict get $cols g]
    set gy [dict get $dev gy]
    clkgen_rect m1 [expr {min([dict get $dev gx1], $col - 0.2)}] [expr {$gy - 0.115}] \
        [expr {max([dict get $dev gx2], $col + 0.2)}] [expr {$gy + 0.115}]
    clkgen_gatevia $col $gy
    lappend clkgen_tracks($g) [list $col $gy]
}

# a port label on a metal rectangle
proc clkgen_port {name index layer x1 y1 x2 y2} {
    box values [clkgen_i $x1] [clkgen_i $y1] [clkgen_i $x2] [clkgen_i $y2]
    label $name c $layer
    port make $index
}

proc draw_clkgen {} {
    global clkgen_tracks clkgen_cells
    array unset clkgen_tracks
    array unset clkgen_cells
    units internal
    snap internal

    # devices on VDDL, then the vclk shifters, then the VDD shifters and
    # boost phases; pmos above the channel, nmos below
    # the ballast pmos of xa and xb sits in the VDD well: Magic hands a rail's leftover
    # diffusion to a device whose source and drain are both on that rail, and on vclk
    # the perimeter it writes (4.1k) is more than the merge of fingers reads
    set devices {
        {Mclkgp p 1 0.15 1 clkb en VDDL}
        {Mclkgn n 1 0.15 1 clk_s en VSS}
        {Mclkbp p 1 0.15 1 clkb clk VDDL}
        {Mclkbn n 1 0.15 1 clkb clk clk_s}
        {Menbp p 1 0.15 1 enb en VDDL}
        {Menbn n 1 0.15 1 enb en VSS}
        {Mnor1a p 2 0.15 1 m1a clkb VDDL}
        {Mnor4a n 0.5 0.15 1 phia clkb VSS}
        {Mnor2a p 2 0.15 1 m2a delb m1a}
        {Mnor5a n 0.5 0.15 1 phia delb VSS}
        {Mnor3a p 2 0.15 1 phia enb m2a}
        {Mnor6a n 0.5 0.15 1 phia enb VSS}
        {Mdly1pa p 0.42 0.2 1 phian phia VDDL}
        {Mdly1na n 0.42 0.15 1 phian phia VSS}
        {Mdly2pa p 1.5 0.65 2 dela phian VDDL}
        {Mdly2na n 1.5 0.65 2 dela phian VSS}
        {Moffpa p 2 0.15 1 offa phia VDDL}
        {Moffna n 1 0.15 1 offa phia VSS}
        {Mdly3pa p 0.42 0.3 1 slowa dela VDDL}
        {Mdly3na n 0.42 0.8 1 slowa dela VSS}
        {Mdly4pa p 1.5 0.65 2 latea slowa VDDL}
        {Mdly4na n 1.5 0.65 2 latea slowa VSS}
        {Mdly5pa p 2 0.15 1 latean latea VDDL}
        {Mdly5na n 1 0.15 1 latean latea VSS}
        {Mnor1b p 2 0.15 1 m1b clk VDDL}
        {Mnor4b n 0.5 0.15 1 phib clk VSS}
        {Mnor2b p 2 0.15 1 m2b dela m1b}
        {Mnor5b n 0.5 0.15 1 phib dela VSS}
        {Mnor3b p 2 0.15 1 phib enb m2b}
        {Mnor6b n 0.5 0.15 1 phib enb VSS}
        {Mdly1pb p 0.42 0.2 1 phibn phib VDDL}
        {Mdly1nb n 0.42 0.15 1 phibn phib VSS}
        {Mdly2pb p 1.5 0.65 2 delb phibn VDDL}
        {Mdly2nb n 1.5 0.65 2 delb phibn VSS}
        {Moffpb p 2 0.15 1 offb phib VDDL}
        {Moffnb n 1 0.15 1 offb phib VSS}
        {Mdly3pb p 0.42 0.3 1 slowb delb VDDL}
        {Mdly3nb n 0.42 0.8 1 slowb delb VSS}
        {Mdly4pb p 1.5 0.65 2 lateb slowb VDDL}
        {Mdly4nb n 1.5 0.65 2 lateb slowb VSS}
        {Mdly5pb p 2 0.15 1 latebn lateb VDDL}
        {Mdly5nb n 1 0.15 1 latebn lateb VSS}
        gap
        {Mlsp1a ph 3 0.5 1 xa ya vclk}
        {Mlsn1a nh 5 0.5 2 xa latea VSS}
        {Mlsp2a ph 3 0.5 1 ya xa vclk}
        {Mlsn2a nh 5 0.5 2 ya latean VSS}
        {Mlsp1b ph 3 0.5 1 xb yb vclk}
        {Mlsn1b nh 5 0.5 2 xb lateb VSS}
        {Mlsp2b ph 3 0.5 1 yb xb vclk}
        {Mlsn2b nh 5 0.5 2 yb latebn VSS}
        gap
        {Mcapxa ph 4 1.5 1 VDD xa VDD}
        {Mcapxb ph 4 1.5 1 VDD xb VDD}
        {Mlsp1ua ph 3 0.5 1 ua za VDD}
        {Mlsn1ua nh 5 0.5 2 ua phia VSS}
        {Mlsp2ua ph 3 0.5 1 za ua VDD}
        {Mlsn2ua nh 5 0.5 2 za offa VSS}
        {Mcapua ph 4 1.5 1 VDD ua VDD}
        {Mlsp1ub ph 3 0.5 1 ub zb VDD}
        {Mlsn1ub nh 5 0.5 2 ub phib VSS}
        {Mlsp2ub ph 3 0.5 1 zb ub VDD}
        {Mlsn2ub nh 5 0.5 2 zb offb VSS}
        {Mcapub ph 4 1.5 1 VDD ub VDD}
        {Msense_p1a ph 0.5 1 1 sxa sa VDD}
        {Msense_n1a nh 4 0.5 2 sxa fa1 VSS}
        {Msense_p2a ph 0.5 1 1 sa sxa VDD}
        {Msense_n2a nh 4 0.5 2 sa d3a1 VSS}
        {Mcapsxa ph 4 2 1 VDD sxa VDD}
        {Mcapsa ph 4 1.5 1 VDD sa VDD}
        {Mgate_pza ph 2 0.5 1 na za VDD}
        {Mgate_n1a nh 2 0.5 1 na za ga}
        {Mgate_psa ph 2 0.5 1 na sa VDD}
        {Mgate_n2a nh 2 0.5 1 ga sa VSS}
        {Mcapga ph 4 1.5 1 VDD ga VDD}
        {Mbst1pa ph 4 0.5 1 e1a na VDD}
        {Mbst1na nh 2 0.5 1 e1a na VSS}
        {Mbst2pa ph 4 0.5 4 ba e1a VDD}
        {Mbst2na nh 4 0.5 2 ba e1a VSS}
        {Msense_p1b ph 0.5 1 1 sxb sb VDD}
        {Msense_n1b nh 4 0.5 2 sxb fb1 VSS}
        {Msense_p2b ph 0.5 1 1 sb sxb VDD}
        {Msense_n2b nh 4 0.5 2 sb d3b1 VSS}
        {Mcapsxb ph 4 2 1 VDD sxb VDD}
        {Mcapsb ph 4 1.5 1 VDD sb VDD}
        {Mgate_pzb ph 2 0.5 1 nb zb VDD}
        {Mgate_n1b nh 2 0.5 1 nb zb gb}
        {Mgate_psb ph 2 0.5 1 nb sb VDD}
        {Mgate_n2b nh 2 0.5 1 gb sb VSS}
        {Mcapgb ph 4 1.5 1 VDD gb VDD}
        {Mbst1pb ph 4 0.5 1 e1b nb VDD}
        {Mbst1nb nh 2 0.5 1 e1b nb VSS}
        {Mbst2pb ph 4 0.5 4 bb e1b VDD}
        {Mbst2nb nh 4 0.5 2 bb e1b VSS}
    }
    # the latch nodes take the tracks nearest the pmos row, so the gate and drain columns
    # of each cross-coupled pmos stay short. Full-height columns side by side coupled
    # 5 to 6 fF between the two nodes of a latch and kicked its low node 0.7 V below VSS
    set tracks {
        sxa sa sxb sb xa ya xb yb ua za ub zb clk en clkb enb clk_s m1a m2a m1b m2b
        phia phib phian dela phibn delb slowa latea latean slowb lateb latebn offa offb
        na ga e1a nb gb e1b ba bb fa1 fb1 d3a1 d3b1
    }
    set feeds {ya yb d3a1 d3b1 fa1 fb1}
    set pitch 0.8
    set tpitch 0.7
    set ntracks [llength $tracks]
    set ybottom [expr {-$ntracks * $tpitch}]
    set i 0
    foreach net $tracks {
        set ytrack($net) [expr {-($i + 0.5) * $tpitch}]
        incr i
    }

    # slots along the channel: a device and its own columns, so no two
    # columns share an x
    set x 0.0
    set region 0
    set xlo(0) 0.0
    set placed {}
    foreach entry $devices {
        if {$entry eq "gap"} {
            set xhi($region) $x
            incr region
            set x [expr {$x + 7.0}]
            set xlo($region) $x
            continue
        }
        lassign $entry name kind w l nf d g s
        set top [expr {[string index $kind 0] eq "p"}]
        set rail [expr {$top ? [lindex {VDDL vclk VDD} $region] : "VSS"}]
        set names [list g]
        if {$d ne $rail} {lappend names d}
        if {$s ne $rail} {lappend names s}
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        set slot [expr {max([llength $names] * $pitch, $width + 0.8)}]
        set cols {}
        set c [expr {$x + ($slot - [llength $names] * $pitch) / 2.0 + $pitch / 2.0}]
        foreach t $names {
            dict set cols $t $c
            set c [expr {$c + $pitch}]
        }
        lappend placed [list $entry $top $rail [expr {$x + $slot / 2.0}] $cols]
        set x [expr {$x + $slot}]
    }
    set xhi($region) $x
    set xfeed [expr {$x + 1.0}]
    set xend [expr {$xfeed + [llength $feeds] * $pitch + 1.0}]

    # rows: device edge toward the channel, tallest finger, tap types
    set ptop 4.8
    set nbot [expr {$ybottom - 3.0}]
    set wmax(p,0) 2
    set wmax(p,1) 3
    set wmax(p,2) 4
    set wmax(n) 5
    set wmax(n0) 1.5

    foreach item $placed {
        lassign $item entry top rail xc cols
        lassign $entry name kind w l nf d g s
        if {$top} {
            set dev [clkgen_mos $kind $w $l $nf $xc [expr {$ptop + $w / 2.0}] 1]
            clkgen_wire $dev $ptop -1 $rail $d $g $s $cols
        } else {
            set dev [clkgen_mos $kind $w $l $nf $xc [expr {$nbot - $w / 2.0}] 0]
            clkgen_wire $dev $nbot 1 $rail $d $g $s $cols
        }
    }

    # wells and rings above the channel: tap ring inside each n-well, a
    # substrate ring around it
    set yrail [expr {$ptop - 2.2}]
    foreach r {0 1 2} {
        set hv [expr {$r > 0}]
        set x1 [expr {$xlo($r) - 0.6}]
        set x2 [expr {$xhi($r) + 0.6}]
        set y2 [expr {$ptop + $wmax(p,$r) + 1.3}]
        clkgen_ring $x1 $yrail $x2 $y2 [expr {$hv ? "mvnsd" : "nsd"}] btlr
        clkgen_rect nwell [expr {$x1 - 0.605}] [expr {$yrail - 0.605}] [expr {$x2 + 0.605}] [expr {$y2 + 0.605}]
        clkgen_ring [expr {$x1 - 1.9}] [expr {$yrail - 1.9}] [expr {$x2 + 1.9}] [expr {$y2 + 1.9}] \
            [expr {$hv ? "mvpsd" : "psd"}] btlr
        set ring($r) [list $x1 $yrail $x2 $y2]
    }

    # substrate rings below the channel, thin-oxide logic apart from the rest
    set ytap [expr {$nbot + 2.2}]
    set x1 [expr {$xlo(0) - 0.6}]
    set x2 [expr {$xhi(0) + 0.6}]
    set ylow [expr {$nbot - $wmax(n0) - 1.3}]
    clkgen_ring $x1 $ylow $x2 $ytap psd btlr
    set x1 [expr {$xlo(1) - 0.6}]
    set x2 [expr {$xend + 0.6}]
    set yhv [expr {$nbot - $wmax(n) - 0.9}]
    clkgen_ring $x1 $yhv $x2 $ytap mvpsd btlr

    # substrate rings joined across the channel in m1
    set ysub [expr {$yrail - 1.9}]
    foreach xb [list [expr {$xlo(0) - 2.5}] [expr {$xhi(0) + 2.5}] [expr {$xlo(1) - 2.5}] \
                    [expr {$xhi(1) + 2.5}] [expr {$xlo(2) - 2.5}] [expr {$xhi(2) + 2.5}]] {
        clkgen_rect m1 [expr {$xb - 0.3}] [expr {$ytap - 0.145}] [expr {$xb + 0.3}] $ysub
    }
    clkgen_rect m1 [expr {$xlo(0) - 2.8}] [expr {$ytap - 0.145}] [expr {$xlo(0) - 0.6}] [expr {$ytap + 0.145}]
    clkgen_rect m1 [expr {$xhi(0) + 0.6}] [expr {$ytap - 0.145}] [expr {$xhi(0) + 2.8}] [expr {$ytap + 0.145}]
    clkgen_rect m1 [expr {$xlo(1) - 2.8}] [expr {$ytap - 0.145}] [expr {$xlo(1) - 0.6}] [expr {$ytap + 0.145}]
    clkgen_rect m1 [expr {$xhi(0) + 2.2}] [expr {$ysub - 0.145}] [expr {$xlo(1) - 2.2}] [expr {$ysub + 0.145}]

    # drivers: one slice per phase, stacked so that each output strap runs
    # to the east edge at the same length; slice 0 is at the top
    set east [expr {$xend + 3.0}]
    set dx [expr {$east - 72.5}]
    set yir0 [expr {$yhv - 1.2}]
    set i 0
    foreach net $feeds {
        set yir($net) [expr {$yir0 - $i * $tpitch}]
        set xf [expr {$xfeed + ($i + 0.5) * $pitch}]
        lappend clkgen_tracks($net) [list $xf $yir($net)]
        set irpts($net) [list $xf]
        incr i
    }
    set ytop0 [expr {$yir0 - ([llength $feeds] - 1) * $tpitch - 1.4 - 23.1}]
    set xcol(ya) [expr {$dx - 1.6}]
    set xcol(yb) [expr {$dx - 2.4}]
    lappend irpts(ya) $xcol(ya)
    lappend irpts(yb) $xcol(yb)

    set stages {
        {nh 4 1 2.4} {ph 4 3 5.8} {ph 15 3 9.26} {nh 15 1 14.22}
        {nh 20 3 16.1} {ph 20 9 21.06} {ph 20 36 29.26} {nh 20 12 60.29}
    }
    set slices {{ya fa1 d3a1} {yb fb1 d3b1} {yb fa2 {}} {ya fb2 {}}}
    set k 0
    foreach slice $slices {
        lassign $slice input output tap
        set y [expr {$ytop0 - $k * 28.7}]
        set devs {}
        foreach st $stages {
            lassign $st kind w nf left
            set xc [expr {$dx + $left + ($nf * 0.79 + 0.29) / 2.0}]
            lappend devs [clkgen_mos $kind $w 0.5 $nf $xc [expr {$y + $w / 2.0}] 1]
        }

        # sources to the tap rings, drains to the straps
        foreach dev $devs st $stages {
            set kind [lindex $st 0]
            set ysrc [expr {$kind eq "ph" ? $y - 3.8 : $y - 5.6}]
            set n 0
            foreach xs [dict get $dev strips] {
                if {$n % 2} {
                    clkgen_rect m1 [expr {$xs - 0.115}] [expr {$y + 0.1}] [expr {$xs + 0.115}] $ysrc
                }
                incr n
            }
        }
        set x12 [expr {[lindex [dict get [lindex $devs 2] strips] 0] + 0.395}]
        set x23 [expr {[lindex [dict get [lindex $devs 4] strips] 0] + 0.395}]
        set x34 [expr {[lindex [dict get [lindex $devs 6] strips] 0] + 0.395}]
        set xin [expr {$dx + 1.4}]
        set xtap3 [expr {$x34 + 0.8 * ($k + 1)}]
        set xtapo [expr {$dx + 61.6 + 0.8 * $k}]
        set ends [list $x12 $x23 [expr {$tap eq "" ? $x34 : $xtap3}]]
        set levels [list -0.7 -1.4 -0.7]
        foreach stage {0 1 2} {
            set ys [expr {$y + [lindex $levels $stage]}]
            set xs {}
            foreach dev [lrange $devs [expr {2 * $stage}] [expr {2 * $stage + 1}]] {
                set n 0
                foreach xd [dict get $dev strips] {
                    if {$n % 2 == 0} {
                        clkgen_rect m1 [expr {$xd - 0.115}] [expr {$y + 0.1}] [expr {$xd + 0.115}] [expr {$ys - 0.2}]
                        clkgen_via1 $xd $ys
                        lappend xs $xd
                    }
                    incr n
                }
            }
            clkgen_m2h $ys [expr {[clkgen_min $xs] - 0.2}] [expr {[lindex $ends $stage] + 0.2}]
        }

        # output strap, several vias on each drain
        set xs {}
        foreach dev [lrange $devs 6 7] {
            set n 0
            foreach xd [dict get $dev strips] {
                if {$n % 2 == 0} {
                    clkgen_rect m1 [expr {$xd - 0.115}] [expr {$y + 0.1}] [expr {$xd + 0.115}] [expr {$y - 2.95}]
                    foreach yv {-1.55 -2.15 -2.75} {clkgen_via1 $xd [expr {$y + $yv}]}
                    lappend xs $xd
                }
                incr n
            }
        }
        clkgen_rect m2 [expr {[clkgen_min $xs] - 0.2}] [expr {$y - 3.0}] $east [expr {$y - 1.3}]
        clkgen_port $output [expr {4 + $k}] m2 [expr {$east - 0.4}] [expr {$y - 3.0}] $east [expr {$y - 1.3}]

        # gate bars, one per stage across its pmos and nmos
        set starts [list $xin $x12 $x23 $x34]
        foreach stage {0 1 2 3} {
            set pair [lrange $devs [expr {2 * $stage}] [expr {2 * $stage + 1}]]
            set w [lindex [lindex $stages [expr {2 * $stage}]] 1]
            set yb1 [expr {$y + $w + 0.16}]
            set yb2 [expr {$y + $w + 0.435}]
            set gx2 [expr {max([dict get [lindex $pair 0] gx2], [dict get [lindex $pair 1] gx2])}]
            clkgen_rect m1 [expr {[lindex $starts $stage] - 0.2}] $yb1 $gx2 $yb2
            set gy($stage) [expr {($yb1 + $yb2) / 2.0}]
        }
        foreach stage {1 2 3} xr [list $x12 $x23 $x34] lev {-0.7 -1.4 -0.7} {
            clkgen_gatevia $xr $gy($stage)
            clkgen_via2 $xr [expr {$y + $lev}]
            clkgen_m3v $xr [expr {$y + $lev}] $gy($stage)
        }

        # input from its column on the left
        set gy(0) [clkgen_snap $gy(0)]
        clkgen_rect via1 [expr {$xin - 0.13}] [expr {$gy(0) - 0.13}] [expr {$xin + 0.13}] [expr {$gy(0) + 0.13}]
        clkgen_rect m1 [expr {$xin - 0.165}] [expr {$gy(0) - 0.13}] [expr {$xin + 0.165}] [expr {$gy(0) + 0.13}]
        clkgen_m2h $gy(0) [expr {$xcol($input) - 0.2}] [expr {$xin + 0.165}]
        clkgen_via2 $xcol($input) $gy(0)
        set ycolend($input) $gy(0)

        # taps of the first two phases for the boost stage
        if {$tap ne ""} {
            clkgen_via2 $xtap3 [expr {$y - 0.7}]
            clkgen_m3v $xtap3 [expr {$y - 0.7}] $yir($tap)
            lappend irpts($tap) $xtap3
            clkgen_via2 $xtapo [expr {$y - 2.15}]
            clkgen_m3v $xtapo [expr {$y - 2.15}] $yir($output)
            lappend irpts($output) $xtapo
        }

        # wells and rings
        foreach xr {{4.8 12.92} {20.06 58.99}} {
            lassign $xr a b
            set x1 [expr {$dx + $a}]
            set x2 [expr {$dx + $b}]
            clkgen_ring $x1 [expr {$y - 3.8}] $x2 [expr {$y + 21.3}] mvnsd bt
            clkgen_rect nwell [expr {$x1 - 0.605}] [expr {$y - 4.405}] [expr {$x2 + 0.605}] [expr {$y + 21.905}]
        }
        clkgen_ring $dx [expr {$y - 5.6}] [expr {$dx + 70.96}] [expr {$y + 23.1}] mvpsd btlr
        foreach xv {8.86 42.045 43.625} {
            clkgen_stack [expr {$dx + $xv}] [expr {$y - 3.8}] 4
        }
        set ybus [expr {$y - 3.8}]
        incr k
    }

    # input columns and the channel between the rows and the drivers
    foreach net {ya yb} {
        clkgen_m3v $xcol($net) $ycolend($net) $yir($net)
    }
    foreach net $feeds {
        set xs $irpts($net)
        foreach x $xs {clkgen_via2 $x $yir($net)}
        clkgen_m2h $yir($net) [expr {[clkgen_min $xs] - 0.2}] [expr {[clkgen_max $xs] + 0.2}]
    }

    # channel tracks above
    set xwest [expr {$xlo(0) - 4.0}]
    foreach net $tracks {
        set xs {}
        foreach pt $clkgen_tracks($net) {
            lassign $pt x yt
            lappend xs $x
            clkgen_m3v $x $yt $ytrack($net)
            clkgen_via2 $x $ytrack($net)
        }
        set x1 [expr {[clkgen_min $xs] - 0.2}]
        set x2 [expr {[clkgen_max $xs] + 0.2}]
        if {$net in {clk en}} {set x1 $xwest}
        if {$net in {ba bb}} {set x2 $east}
        clkgen_m2h $ytrack($net) $x1 $x2
    }
    clkgen_port clk 1 m2 $xwest [expr {$ytrack(clk) - 0.2}] [expr {$xwest + 0.4}] [expr {$ytrack(clk) + 0.2}]
    clkgen_port en 2 m2 $xwest [expr {$ytrack(en) - 0.2}] [expr {$xwest + 0.4}] [expr {$ytrack(en) + 0.2}]
    clkgen_port ba 8 m2 [expr {$east - 0.4}] [expr {$ytrack(ba) - 0.2}] $east [expr {$ytrack(ba) + 0.2}]
    clkgen_port bb 9 m2 [expr {$east - 0.4}] [expr {$ytrack(bb) - 0.2}] $east [expr {$ytrack(bb) + 0.2}]

    # vclk in m4 from the drivers' wells to the shifters' well
    set yv [expr {$ytop0 + 23.1 + 0.6}]
    lassign $ring(1) rx1 ry1 rx2 ry2
    set ymid [expr {($ry1 + $ry2) / 2.0}]
    clkgen_stack $rx1 $ymid 4
    clkgen_rect m4 [expr {$rx1 - 0.6}] [expr {$yv - 0.6}] [expr {$rx1 + 0.6}] [expr {$ymid + 0.165}]
    clkgen_rect m4 [expr {$rx1 - 0.6}] [expr {$yv - 0.6}] [expr {$dx + 45.0}] [expr {$yv + 0.6}]
    clkgen_rect m4 [expr {$dx + 8.26}] $ybus [expr {$dx + 9.46}] [expr {$yv + 0.6}]
    clkgen_rect m4 [expr {$dx + 41.6}] $ybus [expr {$dx + 44.2}] [expr {$yv + 0.6}]
    clkgen_port vclk 3 m4 [expr {$dx + 41.6}] [expr {$yv - 0.6}] [expr {$dx + 44.2}] [expr {$yv + 0.6}]

    # substrate: the drivers' rings meet the rows' ring above in m1
    foreach xb [list $dx [expr {$dx + 70.96}]] {
        clkgen_rect m1 [expr {$xb - 0.3}] [expr {$ytop0 + 23.1}] [expr {$xb + 0.3}] $yhv
    }

    # supply labels
    lassign $ring(0) rx1 ry1 rx2 ry2
    clkgen_port VDDL 11 m1 $rx1 [expr {$ry2 - 0.145}] [expr {$rx1 + 1.0}] [expr {$ry2 + 0.145}]
    lassign $ring(2) rx1 ry1 rx2 ry2
    clkgen_port VDD 10 m1 $rx1 [expr {$ry2 - 0.145}] [expr {$rx1 + 1.0}] [expr {$ry2 + 0.145}]
    set xv [expr {$xlo(0) - 2.5}]
    clkgen_port VSS 12 m1 [expr {$xv - 0.3}] [expr {$ytap - 1.0}] [expr {$xv + 0.3}] $ytap
}

# top

file mkdir build/layout
foreach cell $::env(CELLS) {
    load $cell -force
    draw_$cell
    # save renames the cell to its path, so the gds goes first
    gds write build/layout/$cell.gds
    save build/layout/$cell.mag
}
quit -noprompt
