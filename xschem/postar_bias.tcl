#!/usr/bin/env tclsh
# ============================================================================
# postar_bias.tcl  types out the bias reference schematic
# ============================================================================
# Usage: tclsh xschem/postar_bias.tcl
# Writes xschem/postar_bias.sch from the tables below. Edit the tables,
# never the schematic.

set title "postar_bias  bias reference with start-up"

# name direction, in port order
set pins {
    en   in
    iref out
    vref out
    vdd  inout
    vss  inout
}

# name type w l ng drain gate source bulk
set devices {
    MP1   p 8u    0.5u 4 p1   pg   vdd  vdd
    MP1C  p 8u    0.5u 4 n1   pcas p1   vdd
    MP2   p 8u    0.5u 4 p2   pg   vdd  vdd
    MP2C  p 8u    0.5u 4 pg   pcas p2   vdd
    MN1   n 1.5u  0.5u 1 n1   n1   vss  vss
    MN2   n 12u   0.5u 8 d2   n1   r1   vss
    MN2C  n 24u   1u   8 pg   vcn  d2   vss
    MNN   n 2u    1u   1 vcn  d2   r1   vss
    MPN   p 4u    1u   2 vcn  pg   vdd  vdd

    MB    p 18u   0.5u 4 pb   pb   vdd  vdd
    MNB   n 6u    1u   2 pcas n1   vss  vss

    MP3   p 8u    1u   4 c    pg   vdd  vdd
    MN3   n 2u    0.2u 1 c    n3   vss  vss
    MN5   n 16u   0.5u 4 pc   c    n3   vss
    MP4   p 8u    0.5u 4 p4   pc   vdd  vdd
    MP4C  p 8u    0.5u 4 pc   pcas p4   vdd

    MO1   p 8.6u  0.5u 4 o1   pg   vdd  vdd
    MO1C  p 8.6u  0.5u 4 iref pcas o1   vdd
    MO2   p 9.7u  0.5u 4 o2   pc   vdd  vdd
    MO2C  p 9.7u  0.5u 4 iref pcas o2   vdd

    MS1   p 4.16u 0.5u 2 s1   pg   vdd  vdd
    MS1C  p 4.16u 0.5u 2 ns   pcas s1   vdd
    MS2   p 4.91u 0.5u 2 s2   pc   vdd  vdd
    MS2C  p 4.91u 0.5u 2 ns   pcas s2   vdd
    MNS   n 2.5u  1u   1 ns   ns   vss  vss
    MSW   n 5u    1u   2 xsw  ns   vss  vss
    MSWC  n 20u   0.5u 4 vref vcs  xsw  vss
    MRA   n 2u    1u   1 vcs  xsw  vss  vss
    MPR   p 4u    0.5u 1 pr   pg   vdd  vdd
    MPRC  p 4u    0.5u 1 vcs  pcas pr   vdd

    MPRE  p 0.5u  0.13u 1 stn en   vdd  vdd
    MWK   p 0.15u 20u  1 stn  vss  vdd  vdd
    MDET  n 1u    1u   1 stn  n1   vss  vss
    MI1P  p 0.3u  0.13u 1 stb stn  vdd  vdd
    MI1N  n 0.3u  0.13u 1 stb stn  vss  vss
    MI2P  p 0.6u  0.13u 1 st  stb  vdd  vdd
    MI2N  n 0.3u  0.13u 1 st  stb  vss  vss
    MSU   n 0.3u  2u   1 pg   st   x1   vss
    MSU2  n 0.3u  2u   1 pcas st   x1   vss
    MSUS  n 0.5u  0.5u 1 x1   en   vss  vss
    MSE   p 1u    0.13u 1 xinj enb vdd  vdd
    MSUN  p 0.5u  1u   1 n1   stb  xinj vdd
    MSUV  p 0.5u  1u   1 vcn  stb  xinj vdd
    MSUR  p 0.5u  1u   1 vcs  stb  xinj vdd
    MSUC  p 0.3u  1u   1 c    stb  xinj vdd

    MI0P  p 2u    0.13u 1 enb en   vdd  vdd
    MI0N  n 1u    0.13u 1 enb en   vss  vss
    MD1   p 1u    0.13u 1 pg  en   vdd  vdd
    MD2   p 1u    0.13u 1 pc  en   vdd  vdd
    MD3   p 1u    0.13u 1 pcas en  vdd  vdd
    MD4   n 1u    0.13u 1 n1  enb  vss  vss
    MD5   n 1u    0.13u 1 c   enb  vss  vss
    MD6   n 1u    0.13u 1 ns  enb  vss  vss
    MD7   n 1u    0.13u 1 vcn enb  vss  vss
    MD8   n 1u    0.13u 1 vcs enb  vss  vss
}

# name w l plus minus
set resistors {
    R1  1e-6 42e-6  r1   vss
    RB  1e-6 31e-6  pb   pcas
    R3  1e-6 147e-6 n3   vss
    RSW 1e-6 92e-6  vdd  vref
}

# name w l plus minus
set capacitors {
    CSW 5e-6 5e-6 vref vdd
}

# text x y lines
set notes {
    {PTAT core: beta multiplier MN1 : MN2 = 1 : 8 (0.5 um, moderate
inversion), R1 sets iP near 7 uA at typical. MNN holds the drain of MN2
one Vgs above its source through MN2C (a regulated cascode), so the
drain of MN2 moves by 0.2 mV over the 50 mV supply step (1.7 mV before).
A plain cascode on vcn left iP at 2 to 3 %/V through the drain-induced
shift of MN2. MNN's current (MPN, a quarter of iP) also flows in R1} -400 -700

    {cascode bias: pcas = vdd - Vsg(MB) - Ib RB with Ib near 25 uA from
MNB on n1, about 0.2 V of Vsd on every PMOS mirror at typical. Every mirror in the
pg and pc families shares pcas and has its cascode at the same density,
so a shift of pcas moves all of them together and leaves the ratios.
The large Ib keeps RB x C(pcas) near 3 ns; half of it slowed the
settling after en by up to 10 ns. MP2C and MP4C,
the diode cascodes, run below their Vdsat at fast_hot (Vsg 0.33 V)} -400 -520

    {CTAT share: iC = Vgs(MN3) / R3, the follower MN5 closes the loop.
MN3 is a 0.2 um device at about 0.45 uA a square: its Vgs rises less at the
slow process for its temperature slope than a long device does, which
the Vsw window needs. Shorter or denser MN3 fits the window better but
leaves MN5 and MP3 in triode at slow_cold} -400 -360

    {outputs: iref = (8.6 / 8) iP + (9.7 / 8) iC into the V-to-I diode.
MS1, MS2 feed the diode MNS (Is near 9 uA), MSW sinks 2 Is through
RSW (24 k), vref = vdd - Vsw. MRA regulates the drain of MSW against
vref, which moves one for one with vdd; a plain cascode left 1 %/V
on Vsw. The MS1 : MS2 ratio is the PTAT and CTAT fit of Vsw} 1400 -700

    {start-up: stn is held high by MWK until MDET (1 um x 1 um, a third of
the W/L of MN1) sees the core current. While st is high, MSU pulls pg,
MSU2 pulls pcas, and MSUN, MSUV, MSUR and MSUC (through MSE, on with en)
lift n1, vcn, vcs and c. The injectors are long so that the core does
not overshoot far before stn falls. en low precharges stn high} 1400 -520

    {disable: en low parks pg, pc, pcas at vdd and n1, c, ns, vcn, vcs at
vss, so no branch conducts, iref = 0 and vref = vdd} 1400 -360
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

proc device_lines {name type w l ng drain gate source bulk x y} {
    set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $type]
    set lines {}
    lappend lines "C \{sg13g2_pr/$model.sym\} $x $y 0 0 \{name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X\}"
    lappend lines "C \{lab_pin.sym\} [expr {$x - 20}] $y 0 0 \{name=l${name}g lab=$gate\}"
    lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y - 30}] 0 1 \{name=l${name}d lab=$drain\}"
    lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y + 30}] 0 1 \{name=l${name}s lab=$source\}"
    lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] $y 0 1 \{name=l${name}b lab=$bulk\}"
    if {$type eq "p"} {
        # sg13g2 PMOS symbols have the source on top
        lset lines 2 "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y + 30}] 0 1 \{name=l${name}d lab=$drain\}"
        lset lines 3 "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y - 30}] 0 1 \{name=l${name}s lab=$source\}"
    }
    return $lines
}

set here [file dirname [file normalize [info script]]]
set lines [list "v \{xschem version=3.4.7 file_version=1.2\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
lappend lines "T \{$title\} -400 -900 0 0 0.5 0.5 \{\}"
lappend lines "T \{generated by postar_bias.tcl from its tables\} -400 -860 0 0 0.2 0.2 \{\}"
foreach {text x y} $notes {
    lappend lines "T \{$text\} $x $y 0 0 0.25 0.25 \{\}"
}

set index 0
foreach {name direction} $pins {
    incr index
    set symbol [dict get {in ipin out opin inout iopin} $direction]
    set x [expr {$direction eq "in" ? -400 : -300}]
    lappend lines "C \{$symbol.sym\} $x [expr {-800 + 20 * $index}] 0 0 \{name=p$index lab=$name\}"
}

set column 0
foreach {name type w l ng drain gate source bulk} $devices {
    set x [expr {200 * ($column % 12)}]
    set y [expr {250 * ($column / 12)}]
    lappend lines {*}[device_lines $name $type $w $l $ng $drain $gate $source $bulk $x $y]
    incr column
}

# A resistor or capacitor at the next grid place, with its two terminals
proc two_terminal {symbol attributes name plus minus column} {
    set x [expr {200 * ($column % 12)}]
    set y [expr {250 * ($column / 12)}]
    return [list \
        "C \{sg13g2_pr/$symbol.sym\} $x $y 0 0 \{name=$name $attributes\}" \
        "C \{lab_pin.sym\} $x [expr {$y - 30}] 0 1 \{name=l${name}p lab=$plus\}" \
        "C \{lab_pin.sym\} $x [expr {$y + 30}] 0 1 \{name=l${name}m lab=$minus\}"]
}

foreach {name w l plus minus} $resistors {
    lappend lines {*}[two_terminal rppd "w=$w l=$l model=rppd body=vss spiceprefix=X b=0 m=1" $name $plus $minus $column]
    incr column
}

foreach {name w l plus minus} $capacitors {
    lappend lines {*}[two_terminal cap_cmim "model=cap_cmim w=$w l=$l m=1 spiceprefix=X" $name $plus $minus $column]
    incr column
}

set handle [open [file join $here postar_bias.sch] w]
puts $handle [join $lines \n]
close $handle
