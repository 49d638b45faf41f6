# ============================================================================
# draw.tcl  row, channel and strap drawing for the core cells
# ============================================================================
# A cell is a stack of device rows. NMOS rows have their gate contacts below
# and their source/drain stripes above, PMOS rows the other way round. Each
# terminal drops on Metal2 into the channel beside its row, where every net
# has a Metal3 track. Nets with more than one track, and the cell's ports,
# get a Metal4 column; a port's column reaches up to the core's buses.

# ----------------------------------------------------------------------------
# Grid and pitches (um)
# ----------------------------------------------------------------------------

set grid(track_pitch)  0.60
set grid(track_width)  0.20
set grid(column_pitch) 0.80
set grid(column_width) 0.20
set grid(channel_edge) 0.70
set grid(device_gap)   1.00
set grid(dummy_gap)    0.30
set grid(margin)       1.00
set grid(rail_gap)     0.80

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# one via of level n (1 to 4) at x y, with vertical end caps on both metals
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer [list m$n m[expr {$n + 1}]] {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# via stack from Metal1 up to metal level top, with pads of legal area
proc stack {x y top} {
    for {set n 1} {$n < $top} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$n > 1} {
            rect m$n [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
        }
    }
}

# tap strip: contact row, diffusion and Metal1 from x1 to x2 at height y
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y - 0.18}] [expr {$x2 + 0.1}] [expr {$y + 0.18}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.15}] [expr {$x2 + 0.06}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Finger patterns
# ----------------------------------------------------------------------------

# Interdigitates two devices by units of two fingers around a shared source,
# A B B A A B B A ... A and B are {gate drain}.
proc interdigitate {source a b units} {
    set stripes [list $source]
    set gates {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        if {(($i + 1) / 2) % 2 == 0} {
            lassign $a gate drain
        } else {
            lassign $b gate drain
        }
        lappend gates $gate $gate
        lappend stripes $drain $source
    }
    return [list $stripes $gates]
}

# Adds a dummy finger at each end of an NMOS row of fingers. Where the end
# stripes sit on vss the dummies share the diffusion; elsewhere they are
# devices of their own, close beside it, so that every terminal of a dummy is
# on vss and LVS drops it.
#
# PMOS rows get no dummies. Magic gives the whole diffusion of a supply net to
# the first device on it, and an extracted PMOS with all four terminals on vdd
# and 1.5 mm of junction perimeter stops ngspice's operating point with NaN at
# slow_cold.
proc with_dummies {type name wf l stripes gates} {
    global grid
    if {$type eq "pmos"} {
        return [list [list $name $wf $l $stripes $gates]]
    }
    set rail vss
    if {[lindex $stripes 0] eq $rail && [lindex $stripes end] eq $rail} {
        set stripes [list $rail {*}$stripes $rail]
        set gates [list $rail {*}$gates $rail]
        return [list [list $name $wf $l $stripes $gates]]
    }
    set dummy [list $rail $rail]
    return [list \
        [list ${name}_dummy_left $wf $l $dummy $rail] \
        [list $name $wf $l $stripes $gates $grid(dummy_gap)] \
        [list ${name}_dummy_right $wf $l $dummy $rail $grid(dummy_gap)]]
}

# One device of nf fingers: drain in the middle stripes, source at the ends
proc fingers {drain gate source nf} {
    if {$nf % 2} {
        set stripes [list $drain]
        set next $source
    } else {
        set stripes [list $source]
        set next $drain
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates $gate
        lappend stripes $next
        set next [expr {$next eq $drain ? $source : $drain}]
    }
    return [list $stripes $gates]
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

# Finger pitch and outline of the kit's generator, as measured on its output
proc device_pitch {l} {
    return [expr {$l + 0.38}]
}

proc device_outline {type wf l nf} {
    set pitch [device_pitch $l]
    if {$type eq "nmos"} {
        return [list [expr {$nf * $pitch + 0.30}] [expr {$wf + 0.55}]]
    }
    return [list [expr {$nf * $pitch + 0.92}] [expr {$wf + 0.68}]]
}

# Places one generated device at x y (lower left) and returns its terminals
# as {net x y side} with side "s" or "n" for the channel the terminal drops to.
proc place_device {name type wf l stripes gates x y} {
    set nf [llength $gates]
    if {[llength $stripes] != $nf + 1} {
        error "$name: [llength $stripes] stripes for $nf fingers"
    }
    lassign [device_outline $type $wf $l $nf] width height
    set pitch [device_pitch $l]

    # One shared gate bar where every finger has the same gate
    set shared [expr {$nf > 1 && [llength [lsort -unique $gates]] == 1}]
    if {$type eq "nmos"} {
        set contacts {topc 0 botc 1}
        set offset 0.15
    } else {
        set contacts {topc 1 botc 0}
        set offset 0.46
    }
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf m 1 guard 0 \
        conn_gates $shared viasrc 0 viadrn 0 viagate 100 {*}$contacts
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set measured [expr {$bx2 - $bx1}]
    if {abs($measured - $width) > 0.01} {
        error "$name: generator outline $measured um, expected $width um"
    }
    select clear

    # Source/drain stripes leave through Metal1, a via and Metal2
    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $offset + $k * $pitch}]
        set net [lindex $stripes $k]
        if {$type eq "nmos"} {
            set edge [expr {$y + 0.37 + $wf}]
            rect m1 [expr {$sx - 0.13}] [expr {$edge - 0.30}] [expr {$sx + 0.13}] [expr {$edge + 0.50}]
            rect via1 [expr {$sx - 0.1}] [expr {$edge + 0.25}] [expr {$sx + 0.1}] [expr {$edge + 0.45}]
            lappend terminals [list $net $sx [expr {$edge + 0.20}] n]
        } else {
            set edge [expr {$y + 0.31}]
            rect m1 [expr {$sx - 0.13}] [expr {$edge - 0.50}] [expr {$sx + 0.13}] [expr {$edge + 0.30}]
            rect via1 [expr {$sx - 0.1}] [expr {$edge - 0.45}] [expr {$sx + 0.1}] [expr {$edge - 0.25}]
            lappend terminals [list $net $sx [expr {$edge - 0.20}] s]
        }
    }

    # Gates leave from the generator's Metal2 pads
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + $offset + $pitch / 2.0 + $k * $pitch}]
        set net [lindex $gates $k]
        if {$type eq "nmos"} {
            lappend terminals [list $net $gx [expr {$y + 0.15}] s]
        } else {
            lappend terminals [list $net $gx [expr {$y + $height - 0.15}] n]
        }
    }
    return [list $width $height $terminals]
}

# track order: listed nets first, in their order, then the rest by name
proc by_order {order a b} {
    set i [lsearch -exact $order $a]
    set j [lsearch -exact $order $b]
    if {$i < 0} {set i [llength $order]}
    if {$j < 0} {set j [llength $order]}
    if {$i != $j} {
        return [expr {$i - $j}]
    }
    return [string compare $a $b]
}

# ----------------------------------------------------------------------------
# Cell builder
# ----------------------------------------------------------------------------

# rows: bottom to top, each {type {device ...}} with device
#   {name wf l stripes gates ?gap before?}
# ports: {port {bus heights}}, in the order of their columns; the supplies
#   also reach the taps
# order: nets in the order wanted for their tracks, quiet nets between
#   switching ones to keep the ring's coupling down
# Returns a dict with width, height and the x of each port column.
proc build_cell {cell rows ports order} {
    global grid
    load $cell
    box values 0 0 0 0

    # Row outlines and channel occupancy
    set nrows [llength $rows]
    set row_height {}
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] type devices
        set h 0
        foreach device $devices {
            lassign $device name wf l stripes gates
            lassign [device_outline $type $wf $l [llength $gates]] dw dh
            set h [expr {max($h, $dh)}]
        }
        lappend row_height $h
    }

    # Nets of each channel half: channel c lies below row c; its lower half
    # serves row c-1 and its upper half row c
    for {set c 0} {$c <= $nrows} {incr c} {
        set half($c,lower) {}
        set half($c,upper) {}
    }
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] type devices
        foreach device $devices {
            lassign $device name wf l stripes gates
            if {$type eq "nmos"} {
                foreach net $stripes {lappend half([expr {$r + 1}],lower) $net}
                foreach net $gates {lappend half($r,upper) $net}
            } else {
                foreach net $stripes {lappend half($r,upper) $net}
                foreach net $gates {lappend half([expr {$r + 1}],lower) $net}
            }
        }
    }

    # Channel heights and track heights, bottom rail first
    set y $grid(rail_gap)
    set rail_bottom $y
    set y [expr {$y + $grid(rail_gap)}]
    set row_y {}
    set nwell_bottom ""
    set substrate_taps {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set y [expr {$y + $grid(channel_edge)}]
        foreach part {lower upper} {
            set nets [lsort -unique $half($c,$part)]
            set half($c,$part) [lsort -command [list by_order $order] $nets]
            foreach net $half($c,$part) {
                set track($c,$part,$net) $y
                set y [expr {$y + $grid(track_pitch)}]
            }
            if {$part eq "lower"} {
                if {$c > 0 && $c < $nrows && [lindex $rows [expr {$c - 1}] 0] eq "nmos"} {
                    # Room for a tap between the halves: a substrate tap
                    # between NMOS rows, a well tap and the well edge below
                    # the first PMOS row
                    set tap_y [expr {$y - $grid(track_pitch) + ($grid(track_pitch) + 1.6) / 2.0}]
                    if {[lindex $rows $c 0] eq "pmos"} {
                        set well_tap $tap_y
                        set nwell_bottom [expr {$well_tap - 0.6}]
                    } else {
                        lappend substrate_taps $tap_y
                    }
                    set y [expr {$y + 1.6}]
                }
            }
        }
        set y [expr {$y - $grid(track_pitch) + $grid(channel_edge)}]
        if {$c < $nrows} {
            lappend row_y $y
            set y [expr {$y + [lindex $row_height $c]}]
        }
    }
    set y [expr {$y + $grid(rail_gap)}]
    set rail_top $y
    set height [expr {$y + $grid(rail_gap)}]

    # Devices
    set terminals {}
    set width 0
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] type devices
        set x [expr {$grid(margin) - $grid(device_gap)}]
        set top [expr {[lindex $row_y $r] + [lindex $row_height $r]}]
        foreach device $devices {
            lassign $device name wf l stripes gates gap
            if {$gap eq ""} {
                set gap $grid(device_gap)
            }
            set x [expr {$x + $gap}]
            lassign [device_outline $type $wf $l [llength $gates]] dw dh
            if {$type eq "nmos"} {
                set dy [lindex $row_y $r]
            } else {
                set dy [expr {$top - $dh}]
            }
            lassign [place_device $name $type $wf $l $stripes $gates $x $dy] dw dh found
            foreach terminal $found {
                lassign $terminal net tx ty side
                if {$side eq "n"} {
                    lappend terminals [list $net $tx $ty [expr {$r + 1}] lower]
                } else {
                    lappend terminals [list $net $tx $ty $r upper]
                }
            }
            set x [expr {$x + $dw}]
        }
        set width [expr {max($width, $x + $grid(margin))}]
    }

    # Columns: ports, then nets that appear in more than one channel half
    set tracks_of [dict create]
    foreach key [array names track] {
        lassign [split $key ,] c part net
        dict lappend tracks_of $net [list $c $part]
    }
    set columns [dict keys $ports]
    foreach net [lsort [dict keys $tracks_of]] {
        if {[llength [dict get $tracks_of $net]] > 1 && $net ni $columns} {
            lappend columns $net
        }
    }
    foreach net $columns {
        if {![dict exists $tracks_of $net]} {
            error "$cell: port $net has no terminal"
        }
    }
    set span [expr {$width - 2 * $grid(margin)}]
    set pitch [expr {$span / [llength $columns]}]
    if {$pitch < $grid(column_pitch)} {
        error "$cell: [llength $columns] columns do not fit in $span um"
    }
    set column_x [dict create]
    set i 0
    foreach net $columns {
        dict set column_x $net [expr {$grid(margin) + ($i + 0.5) * $pitch}]
        incr i
    }

    # Drops from terminals to tracks, and the vias on the tracks
    set track_x [dict create]
    foreach terminal $terminals {
        lassign $terminal net tx ty c part
        set ty2 $track($c,$part,$net)
        if {$ty2 > $ty} {
            rect m2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$ty2 + 0.15}]
        } else {
            rect m2 [expr {$tx - 0.1}] [expr {$ty2 - 0.15}] [expr {$tx + 0.1}] $ty
        }
        rect via2 [expr {$tx - 0.1}] [expr {$ty2 - 0.1}] [expr {$tx + 0.1}] [expr {$ty2 + 0.1}]
        dict lappend track_x "$c,$part,$net" $tx
    }

    # Tracks, extended to their column
    set half_width [expr {$grid(track_width) / 2.0}]
    foreach key [array names track] {
        lassign [split $key ,] c part net
        set xs [dict get $track_x $key]
        if {[dict exists $column_x $net]} {
            lappend xs [dict get $column_x $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 1.0} {
            set x2 [expr {$x1 + 1.0}]
        }
        set ty $track($key)
        rect m3 $x1 [expr {$ty - $half_width}] $x2 [expr {$ty + $half_width}]
    }

    # Columns with their vias; ports reach their buses, supplies their taps
    set half_column [expr {$grid(column_width) / 2.0}]
    dict for {net cx} $column_x {
        set ys {}
        foreach entry [dict get $tracks_of $net] {
            lassign $entry c part
            set ty $track($c,$part,$net)
            lappend ys $ty
            via 3 $cx $ty
        }
        if {[dict exists $ports $net]} {
            lappend ys {*}[dict get $ports $net]
        }
        if {$net eq "vss"} {
            lappend ys $rail_bottom
        }
        if {$net eq "vdd"} {
            lappend ys $rail_top
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        rect m4 [expr {$cx - $half_column}] $y1 [expr {$cx + $half_column}] $y2
    }

    # Substrate tap along the bottom, well tap along the top
    tap_strip p 0.4 [expr {$width - 0.4}] $rail_bottom
    tap_strip n 0.4 [expr {$width - 0.4}] $rail_top
    stack [dict get $column_x vss] $rail_bottom 4
    foreach tap_y $substrate_taps {
        tap_strip p 0.4 [expr {$width - 0.4}] $tap_y
        stack [dict get $column_x vss] $tap_y 4
    }
    stack [dict get $column_x vdd] $rail_top 4
    if {$nwell_bottom ne ""} {
        tap_strip n 0.4 [expr {$width - 0.4}] $well_tap
        stack [dict get $column_x vdd] $well_tap 4
        rect nwell -0.2 $nwell_bottom [expr {$width + 0.2}] [expr {$rail_top + 0.6}]
    }

    return [dict create width $width height $height columns $column_x \
        rail_bottom $rail_bottom rail_top $rail_top]
}
