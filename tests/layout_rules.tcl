# ============================================================================
# layout_rules.tcl  known-answer cases for layout_rules.py
# ============================================================================

set rules_script [file join $here .. scripts layout_rules.py]

# Layer numbers are typed here rather than read from the kit, so a wrong
# reading of the kit's layer table shows up as a failing case.
set rules_layers {
    Activ       {1 0}
    Cont        {6 0}
    nSD.block   {7 21}
    Metal1      {8 0}
    Metal2      {10 0}
    pSD         {14 0}
    Metal3      {30 0}
    NWell       {31 0}
    PWell.block {46 21}
    Metal4      {50 0}
    Metal5      {67 0}
    TopMetal2   {134 0}
}

# ----------------------------------------------------------------------------
# GDS writer
# ----------------------------------------------------------------------------

namespace eval gds {}

proc gds::record {type kind {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# Excess-64 base-16 real with a 56-bit mantissa, positive values only
proc gds::real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc gds::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# Cells are given as name and item list. An item is {LAYER x1 y1 x2 y2} in
# um, with LAYER a name of rules_layers, {poly LAYER x1 y1 x2 y2 ...} or
# {sref CELL x y}.
proc gds::write {path cells} {
    set data [gds::record 0x00 0x02 [binary format S 600]]
    append data [gds::record 0x01 0x02 [binary format S12 [lrepeat 12 0]]]
    append data [gds::record 0x02 0x06 [gds::text rules]]
    append data [gds::record 0x03 0x05 [gds::real8 0.001][gds::real8 1e-9]]
    foreach {name items} $cells {
        append data [gds::record 0x05 0x02 [binary format S12 [lrepeat 12 0]]]
        append data [gds::record 0x06 0x06 [gds::text $name]]
        foreach item $items {
            if {[lindex $item 0] eq "sref"} {
                lassign $item - cell x y
                append data [gds::record 0x0A 0x00]
                append data [gds::record 0x12 0x06 [gds::text $cell]]
                append data [gds::record 0x10 0x03 [binary format I2 [list [gds::nm $x] [gds::nm $y]]]]
            } else {
                if {[lindex $item 0] eq "poly"} {
                    set layer [lindex $item 1]
                    set corners [lrange $item 2 end]
                } else {
                    lassign $item layer x1 y1 x2 y2
                    set corners [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
                }
                lappend corners {*}[lrange $corners 0 1]
                lassign [dict get $::rules_layers $layer] number type
                set points [lmap value $corners {gds::nm $value}]
                append data [gds::record 0x08 0x00]
                append data [gds::record 0x0D 0x02 [binary format S $number]]
                append data [gds::record 0x0E 0x02 [binary format S $type]]
                append data [gds::record 0x10 0x03 [binary format I[llength $points] $points]]
            }
            append data [gds::record 0x11 0x00]
        }
        append data [gds::record 0x07 0x00]
    }
    append data [gds::record 0x04 0x00]

    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# ----------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------

proc run_rules {path top args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $::rules_script $path $top {*}$args 2>@1} text options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "layout_rules.py did not run: $text"
        }
        set code [lindex $status 2]
    }
    set figures [dict create]
    set violations {}
    foreach line [split $text \n] {
        if {[regexp {^layout_rules\.(\w+) (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "violation *" $line]} {
            lappend violations $line
        }
    }
    return [dict create code $code figures $figures violations $violations text $text]
}

# A substrate tie at the origin, with its contact unless told otherwise
proc tie {{contact 1}} {
    set items {
        {Activ  0 0 1 1}
        {pSD    -0.2 -0.2 1.2 1.2}
        {Metal1 0.35 0.35 0.65 0.65}
    }
    if {$contact} {
        lappend items {Cont 0.42 0.42 0.58 0.58}
    }
    return $items
}

# Writes TOP from the tie and the items (and further cells), then runs
proc rules_on {items {cells {}} {contact 1}} {
    set path [file join [scratch] case.gds]
    gds::write $path [concat [list TOP [concat [tie $contact] $items]] $cells]
    return [run_rules $path TOP]
}

proc figure_of {result name} {
    if {![dict exists $result figures $name]} {
        error "no figure $name in: [dict get $result text]"
    }
    return [dict get $result figures $name]
}

proc expect {result code lub wide} {
    set text [dict get $result text]
    check {[dict get $result code] == $code} "exit [dict get $result code], expected $code: $text"
    check {[figure_of $result lub_violations] == $lub} "LU.b violations, expected $lub: $text"
    check {[figure_of $result wide_space_violations] == $wide} "spacing violations, expected $wide: $text"
    check {[llength [dict get $result violations]] == $lub + $wide} "violation lines: $text"
}

proc rules_named {result} {
    return [lsort [lmap line [dict get $result violations] {lindex $line 1}]]
}

# A line of width and length along x from the origin at y = 10, and a
# neighbour of the given width above it at space, running from x = 1
proc line_pair {layer width length space run {neighbour 0.2}} {
    set top [expr {10.0 + $width}]
    set bottom [expr {$top + $space}]
    return [list \
        [list $layer 0 10 $length $top] \
        [list $layer 1 $bottom [expr {1.0 + $run}] [expr {$bottom + $neighbour}]]]
}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

case rules_lub_threshold {
    foreach distance {19.9 20.0} {
        set result [rules_on [list [list Activ 5 0 [expr {1.0 + $distance}] 1]]]
        expect $result 0 0 0
        check {[near [figure_of $result lub_worst_um] $distance 0.01]} "worst [figure_of $result lub_worst_um] at $distance um"
    }
    set result [rules_on {{Activ 5 0 21.1 1}}]
    expect $result 1 1 0
    check {[near [figure_of $result lub_worst_um] 20.1 0.01]} "worst [figure_of $result lub_worst_um] at 20.1 um"
    check {[string match "*LU.b Activ at 21.*,0.500: N+ 20.10 um from the nearest substrate tie*" [dict get $result violations]]} "[dict get $result violations]"
}

case rules_lub_diagonal {
    # the far corner lies at 14.1 and 14.2 um on both axes from the tie corner
    foreach offset {14.1 14.2} code {0 1} count {0 1} {
        set far [expr {1.0 + $offset}]
        set result [rules_on [list [list Activ [expr {$far - 0.5}] [expr {$far - 0.5}] $far $far]]]
        expect $result $code $count 0
        set expected [expr {$offset * sqrt(2.0)}]
        check {[near [figure_of $result lub_worst_um] $expected 0.01]} "worst [figure_of $result lub_worst_um], expected $expected"
    }
}

case rules_lub_wells {
    # only the part outside NWell counts, and Activ under nSD.block is no N+
    foreach edge {20 22} code {0 1} count {0 1} worst {19.0 21.0} {
        set result [rules_on [list {Activ 5 0 31 1} [list NWell $edge -3 40 4] {Activ -40 0 -35 1} {nSD.block -41 -1 -34 2}]]
        expect $result $code $count 0
        check {[near [figure_of $result lub_worst_um] $worst 0.01]} "worst [figure_of $result lub_worst_um], expected $worst"
    }
}

case rules_lub_no_tie {
    set nplus {{Activ 5 0 10 1}}
    foreach {cover contact} {{} 0 {{NWell -3 -3 4 4}} 1 {{PWell.block -3 -3 4 4}} 1} {
        set result [rules_on [concat $nplus $cover] {} $contact]
        expect $result 1 1 0
        check {[figure_of $result lub_ties] == 0} "ties [figure_of $result lub_ties] with $cover, contact $contact"
        check {[figure_of $result lub_worst_um] == 9999} "worst [figure_of $result lub_worst_um]"
        check {[string match "*no substrate tie*" [dict get $result violations]]} "[dict get $result violations]"
    }
}

case rules_lub_two_areas {
    set result [rules_on {{Activ 5 0 26 1} {Activ -30 0 -4 1}}]
    expect $result 1 2 0
    check {[near [figure_of $result lub_worst_um] 30.0 0.01]} "worst [figure_of $result lub_worst_um]"
    check {[figure_of $result lub_nplus_areas] == 2} "areas [figure_of $result lub_nplus_areas]"
}

case rules_lub_subcell {
    set cells [list TIE [tie]]
    set path [file join [scratch] case.gds]
    gds::write $path [concat [list TOP {{sref TIE 10 0} {Activ 15 0 30.9 1}}] $cells]
    set result [run_rules $path TOP]
    expect $result 0 0 0
    check {[near [figure_of $result lub_worst_um] 19.9 0.01]} "worst [figure_of $result lub_worst_um]"
    gds::write $path [concat [list TOP {{sref TIE 10 0} {Activ 15 0 31.1 1}}] $cells]
    expect [run_rules $path TOP] 1 1 0
}

# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

case rules_m1_width {
    foreach width {0.31 0.30 0.29} count {1 0 0} {
        foreach space {0.21 0.23} {
            set expected [expr {$space < 0.22 ? $count : 0}]
            set result [rules_on [line_pair Metal1 $width 5 $space 1.1]]
            expect $result [expr {$expected > 0}] 0 $expected
        }
    }
    check {[rules_named [rules_on [line_pair Metal1 0.31 5 0.21 1.1]]] eq "M1.e"} "rule name"
}

case rules_m1_run {
    foreach run {0.9 1.0 1.1} count {0 0 1} {
        expect [rules_on [line_pair Metal1 0.31 5 0.21 $run]] $count 0 $count
    }
}

case rules_m1_counting {
    # two wide lines give one violation, a wide line between two lines two
    expect [rules_on [line_pair Metal1 0.31 5 0.21 4 0.31]] 1 0 1
    expect [rules_on [concat [line_pair Metal1 0.31 5 0.21 1.1] {{Metal1 1 9.59 2.1 9.79}}]] 1 0 2
    # notch of a U whose arms are wide
    expect [rules_on {{Metal1 0 10 0.31 13} {Metal1 0.52 10 0.83 13} {Metal1 0 9.5 0.83 10}}] 1 0 1
}

case rules_m1_wide_part {
    # the neighbour runs 5 um along a 0.2 um line that is 0.31 um wide over
    # a length of 0.9, 1.0 or 1.1 um only
    foreach length {0.9 1.0 1.1} count {0 0 1} {
        set items [list {Metal1 0 10 5 10.2} [list Metal1 2 9.89 [expr {2.0 + $length}] 10] {Metal1 0 10.41 5 10.61}]
        expect [rules_on $items] $count 0 $count
    }
}

case rules_m1_slanted {
    # 45 degree lines: a 0.220 um offset on both axes is 0.311 um across, and
    # a further 0.148 or 0.160 um is a space of 0.209 or 0.226 um
    foreach offset {0.148 0.160} count {1 0} {
        set inner [expr {0.220 + $offset}]
        set outer [expr {$inner + 0.150}]
        set items [list \
            {poly Metal1 0 10 2 12 1.78 12.22 -0.22 10.22} \
            [list poly Metal1 [expr {0.2 - $inner}] [expr {10.2 + $inner}] [expr {1.8 - $inner}] [expr {11.8 + $inner}] \
                 [expr {1.8 - $outer}] [expr {11.8 + $outer}] [expr {0.2 - $outer}] [expr {10.2 + $outer}]]]
        set result [rules_on $items]
        expect $result $count 0 $count
    }
}

case rules_m1_10um {
    foreach width {10.5 10.5 10.5 9.9 10.5} space {0.5 0.61 0.5 0.5 0.21} run {10.1 10.1 9.9 10.1 10.1} names {M1.f {} {} {} {M1.e M1.f}} {
        set result [rules_on [line_pair Metal1 $width 20 $space $run 0.5]]
        set count [llength $names]
        expect $result [expr {$count > 0}] 0 $count
        check {[rules_named $result] eq $names} "rules [rules_named $result] for width $width, space $space, run $run"
    }
}

case rules_metal2_to_5 {
    set layers {Metal2 Metal3 Metal4 Metal5}
    foreach width {0.40 0.40 0.38 0.40} space {0.23 0.25 0.23 0.23} run {1.1 1.1 1.1 0.9} count {4 0 0 0} {
        set items {}
        foreach layer $layers {
            lappend items {*}[line_pair $layer $width 5 $space $run]
        }
        set result [rules_on $items]
        expect $result [expr {$count > 0}] 0 $count
        if {$count > 0} {
            check {[rules_named $result] eq {M2.e M3.e M4.e M5.e}} "rules [rules_named $result]"
        }
    }
    set result [rules_on [line_pair Metal3 10.5 20 0.5 10.1 0.5]]
    check {[rules_named $result] eq "M3.f"} "rules [rules_named $result]"
    # two wide lines
    set result [rules_on [line_pair Metal2 0.40 5 0.23 4 0.40]]
    check {[rules_named $result] eq "M2.e"} "rules [rules_named $result]"
}

case rules_topmetal2 {
    foreach width {5.1 5.1 5.1 4.9} space {4.9 5.1 4.9 4.9} run {51 51 49 51} count {1 0 0 0} {
        set result [rules_on [line_pair TopMetal2 $width 60 $space $run 2.0]]
        expect $result $count 0 $count
    }
    set result [rules_on [line_pair TopMetal2 5.1 60 4.9 51 2.0]]
    check {[rules_named $result] eq "TM2.bR"} "rules [rules_named $result]"
    check {[string match "*space 4.900 um over a run of 51.000 um*" [dict get $result violations]]} "[dict get $result violations]"
    # two wide lines
    expect [rules_on [line_pair TopMetal2 5.1 60 4.9 51 5.1]] 1 0 1
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

proc refused {result pattern} {
    set text [dict get $result text]
    check {[dict get $result code] == 2} "exit [dict get $result code]: $text"
    check {[string match $pattern $text]} "message '$text', expected $pattern"
}

case rules_bad_files {
    set folder [scratch]
    refused [run_rules [file join $folder absent.gds] TOP] "*no file*absent.gds*"
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    refused [run_rules $path TOP] "*cannot read*garbled.gds*"
    close [open $path w]
    refused [run_rules $path TOP] "*cannot read*garbled.gds*"
}

case rules_bad_top {
    set path [file join [scratch] case.gds]
    gds::write $path [list TOP [tie]]
    refused [run_rules $path CORE] "*no cell CORE*top cells: TOP*"
    gds::write $path [list TOP {{Metal1 0 0 1 1}}]
    refused [run_rules $path TOP] "*no shapes on Activ (1/0)*"
}

case rules_bad_layers {
    set folder [scratch]
    set path [file join $folder case.gds]
    gds::write $path [list TOP [tie]]
    refused [run_rules $path TOP --layers [file join $cases_dir layers_no_psd.lyp]] "*layer table has no pSD.drawing*"
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder nokit]
    set result [run_rules $path TOP]
    set ::env(PDK_ROOT) $saved
    refused $result "*no layer table*nokit*"
}
