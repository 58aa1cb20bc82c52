# column_core: bias, booster and amplifier drawn as three cells and placed as a floorplan

# drawing helpers, units in um

proc device {type args} {
    set parameters [sg13g2::${type}_check [magic::gencell_defaults $type sg13g2 $args]]
    return [magic::gencell_makecell sg13g2::$type {*}$parameters]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# axis-aligned wire of the given width centred on the segment
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut with 0.3 um pads; via1 joins metal1 and metal2, via2 metal2 and metal3, and so on
proc via {cut x y} {
    set number [string index $cut end]
    rect metal$number [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal[expr {$number + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal$from up to metal$to at one point
proc stack {from to x y} {
    for {set number $from} {$number < $to} {incr number} { via via$number $x $y }
}

# cells are drawn into the cell named by ::top
proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent $x $y
}

# generator transistor: cell, box, gate point, then every diffusion contact from the left
# Series stacks are nf fingers with no strap, so each contact is its own node.
proc transistor {type w l nf {stack 0}} {
    global transistors
    set key "$type $w $l $nf $stack"
    if {![info exists transistors($key)]} {
        # Below 0.3 um the gate head crowds the diffusion metal, so it moves out.
        set head [expr {$w < 0.3 ? 0.4 : 0.22}]
        set cell [device sg13_lv_${type}mos w $w l $l nf $nf m 1 topc 1 botc 0 \
            conn_gates [expr {$nf > 1}] gate_to_polycont $head viasrc 0 viadrn 0]
        load $cell
        select top cell
        set entry [list $cell [box values]]
        findlabel G
        lappend entry [lrange [box values] 0 1]
        if {$nf == 1} {
            foreach pin {D S} { findlabel $pin ; lappend entry [lrange [box values] 0 1] }
        } else {
            for {set k 0} {$k < $nf} {incr k} {
                findlabel [expr {$k % 2 ? "S$k" : "D$k"}]
                lappend entry [lrange [box values] 0 1]
            }
            # the generator leaves the last contact unlabelled, one pitch on
            lassign [lrange $entry end-1 end] before last
            lappend entry [list [expr {2 * [lindex $last 0] - [lindex $before 0]}] [lindex $last 1]]
        }
        # contact metal of a finger under 0.5 um is under Metal1's minimum area
        if {$w < 0.5} {
            foreach contact [lrange $entry 3 end] {
                lassign $contact x y
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            }
        }
        # the gate head's Metal2 grown to its minimum area, upwards
        lassign [lindex $entry 2] x y
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.65}]
        set transistors($key) $entry
        load $::top
    }
    return $transistors($key)
}

# substrate tap strip (VSS) and n-well tap strip (VDD) with metal1 over them
proc ptap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# port label on plain metal beside any via
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# amplifier: input pair over its cascoded mirror, output stage beside Cc, Rz along the top

# generator transistor centred at x y, upside down when flipped: the gate point, then every contact
proc put {type w l nf x y {flip 0}} {
    set device [transistor $type $w $l $nf]
    place [lindex $device 0] $x $y [expr {$flip ? "v" : 0}]
    set sign [expr {$flip ? -1 : 1}]
    return [lmap point [lrange $device 2 end] {
        list [expr {$x + [lindex $point 0]}] [expr {$y + $sign * [lindex $point 1]}]
    }]
}

proc contact_x {device index} { return [lindex $device [expr {$index + 1}] 0] }

# Metal2 track at height y with a via on each listed contact x; ends stretch to cover extra x
proc track {y xs {extra {}}} {
    set all [concat $xs $extra]
    wire metal2 [tcl::mathfunc::min {*}$all] $y [tcl::mathfunc::max {*}$all] $y 0.3
    foreach x $xs { via via1 $x $y }
}

# Metal3 riser at x with a via down to Metal2 at each height
proc riser {x ys} {
    wire metal3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] 0.3
    foreach y $ys { via via2 $x $y }
}

# stacked vias with the pads between grown to the minimum metal area
proc tower {from to x y} {
    stack $from $to $x $y
    for {set number [expr {$from + 1}]} {$number < $to} {incr number} {
        rect metal$number [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Metal1 from the end of a contact's stripe to height y
proc drop {contact w y} {
    lassign $contact x centre
    set half [expr {$w / 2.0 - 0.07}]
    set end [expr {$y > $centre ? $centre + $half - 0.1 : $centre - $half + 0.1}]
    rect metal1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] $y
}

# dummy: gate head joined to its stripes, and all of it to the rail at height y
proc tie {device w y} {
    lassign [lindex $device 0] gate_x gate_y
    set contacts [lrange $device 1 end]
    set centre [lindex $contacts 0 1]
    set half [expr {$w / 2.0 - 0.07}]
    set end [expr {$gate_y > $centre ? $centre + $half - 0.1 : $centre - $half + 0.1}]
    set x1 [expr {[lindex $contacts 0 0] - 0.13}]
    set x2 [expr {[lindex $contacts end 0] + 0.13}]
    rect metal1 $x1 $gate_y $x2 $end
    if {($y - $centre) * ($gate_y - $centre) > 0} {
        rect metal1 $x1 $gate_y $x2 $y
    } else {
        foreach contact $contacts { drop $contact $w $y }
    }
}

set top amplifier
cellname create amplifier
load amplifier

# floorplan
set width 62.0
set pair_x 45.5
set pair_y 6.2
set tail_x 58.0
set tail_y 5.4
set cascode_y 13.75
set mirror_y 18.2
set sink_x 24.0
set sink_y 13.0
set diode_x 22.86
set load_x [expr {$diode_x + 7.2}]
set load_y 26.8
set drive_x 57.5
set resistor_x 35.0
set resistor_y 34.55
set cap_x 8.2
set cap_y 26.6

# rails
set vdd_y 10.05
set vss_y 11.06
set vss_upper_y 19.65
set vdd_upper_y 20.57
rect nwell 0 2.3 61.8 10.55
ntap 0.6 9.9 61.4 10.2
ptap 0.6 10.91 61.4 11.21
ptap 37.4 19.5 61.4 19.8
rect metal1 61.1 $vss_y 61.4 $vss_upper_y
rect nwell 21.0 20.11 36.3 32.7
ntap 21.5 20.42 35.8 20.72
tower 1 3 35.5 $vdd_y
tower 1 3 35.5 $vdd_upper_y
wire metal3 35.5 $vdd_y 35.5 $vdd_upper_y 0.3

# input pair, ABBA with a dummy at each end
set pitch 3.75
set a1 [put p 6 1 2 [expr {$pair_x - 1.5 * $pitch}] $pair_y 1]
set b1 [put p 6 1 2 [expr {$pair_x - 0.5 * $pitch}] $pair_y 1]
set b2 [put p 6 1 2 [expr {$pair_x + 0.5 * $pitch}] $pair_y 1]
set a2 [put p 6 1 2 [expr {$pair_x + 1.5 * $pitch}] $pair_y 1]
foreach side {-1 1} {
    tie [put p 6 1 1 [expr {$pair_x + $side * (1.5 * $pitch + 3.06)}] $pair_y 1] 6 $vdd_y
}

# tail source and cascode level
set tail [put p 3.6 1 3 $tail_x $tail_y 1]
set casp [put p 4 1 1 33.5 6.5 1]
drop [lindex $casp 2] 4 $vdd_y

# pair tracks: the tail meets every source on one strap
set first_x 53.28
set mirror_x [expr {$pair_x - 4.3}]
set tail_track 4.1
track $tail_track [list {*}[lmap unit [list $a1 $b1 $b2 $a2] { contact_x $unit 1 }] [contact_x $tail 0] [contact_x $tail 2]]
track 7.6 [concat {*}[lmap unit [list $a1 $a2] { list [contact_x $unit 0] [contact_x $unit 2] }]] $first_x
track 8.4 [concat {*}[lmap unit [list $b1 $b2] { list [contact_x $unit 0] [contact_x $unit 2] }]] $mirror_x
track 6.5 [list [contact_x $tail 1] [contact_x $tail 3]] 61.5

# input lines under the pair, each gate head hopping down on Metal3
set inp_y 1.95
set inn_y 1.35
set vbp_y 0.75
foreach unit [list $a1 $a2 $b1 $b2] line [list $inp_y $inp_y $inn_y $inn_y] {
    set x [lindex $unit 0 0]
    rect metal2 [expr {$x - 0.15}] 2.4 [expr {$x + 0.15}] 2.95
    riser $x [list 2.55 $line]
}
set inp_pin [expr {$pair_x - 3.9}]
set inn_pin [expr {$pair_x + 3.3}]
wire metal2 [lindex $a1 0 0] $inp_y [lindex $a2 0 0] $inp_y 0.3
wire metal2 [lindex $b1 0 0] $inn_y $inn_pin $inn_y 0.3
foreach x [list $inp_pin $inn_pin $pair_x] y [list $inp_y $inn_y $tail_track] {
    wire metal3 $x 0.15 $x $y 0.3
    via via2 $x $y
}

# VBP under everything to the tail and cascode-level gates
set vbp_pin 30.0
wire metal2 $vbp_pin $vbp_y [lindex $tail 0 0] $vbp_y 0.3
wire metal2 [lindex $tail 0 0] $vbp_y [lindex $tail 0 0] 2.9 0.3
wire metal2 [lindex $casp 0 0] $vbp_y [lindex $casp 0 0] 4.2 0.3
wire metal3 $vbp_pin 0.15 $vbp_pin $vbp_y 0.3
via via2 $vbp_pin $vbp_y

# cascodes, ABBA with dummies, and the mirror as one ABBA strip
set cascode_a1 [put n 4 1 1 [expr {$pair_x - 3}] $cascode_y]
set cascode_b1 [put n 4 1 1 [expr {$pair_x - 1}] $cascode_y]
set cascode_b2 [put n 4 1 1 [expr {$pair_x + 1}] $cascode_y]
set cascode_a2 [put n 4 1 1 [expr {$pair_x + 3}] $cascode_y]
foreach side {-1 1} {
    tie [put n 4 1 1 [expr {$pair_x + $side * 5}] $cascode_y 1] 4 $vss_y
    tie [put n 1.25 2.5 1 [expr {$pair_x + $side * 7.8}] $mirror_y] 1.25 $vss_upper_y
}

# The mirror strip runs MIRRORSOURCE, VSS, FIRSTSOURCE, VSS, MIRRORSOURCE, so each half has one
# finger either way round and both sources reach the rail the same way.
set mirror [put n 1.25 2.5 4 $pair_x $mirror_y 1]
drop [lindex $mirror 2] 1.25 $vss_upper_y
drop [lindex $mirror 4] 1.25 $vss_upper_y
set mirror_gate [lindex $mirror 0 1]
set mirrorsource_upper [expr {$mirror_y - 0.2}]
set firstsource_upper [expr {$mirror_y + 0.35}]
track $mirrorsource_upper [list [contact_x $mirror 0] [contact_x $mirror 4]]
track $firstsource_upper [list [contact_x $mirror 2]] [expr {$pair_x + 1}]

set cascode_gate [expr {$cascode_y + 2.125}]
set firstsource_y [expr {$cascode_y - 1.7}]
set mirrorsource_y [expr {$cascode_y - 1.1}]
set first_y [expr {$cascode_y + 0.1}]
set mirror_track [expr {$cascode_y + 0.7}]
track $firstsource_y [list [contact_x $cascode_b1 1] [contact_x $cascode_b2 1]] [expr {$pair_x + 1}]
track $mirrorsource_y [list [contact_x $cascode_a1 1] [contact_x $cascode_a2 1]]
track $first_y [list [contact_x $cascode_b1 0] [contact_x $cascode_b2 0]] $first_x
track $mirror_track [list [contact_x $cascode_a1 0] [contact_x $cascode_a2 0]] $mirror_x
riser [expr {$pair_x - 1}] [list $mirrorsource_y $mirrorsource_upper]
riser [expr {$pair_x + 1}] [list $firstsource_y $firstsource_upper]
riser $mirror_x [list 8.4 $mirror_track $mirror_gate]

# CASCODE from the PMOS level and the diode to the cascode gates
set casd [put n 0.6 4 1 33.0 [expr {$cascode_gate - 0.425}]]
lassign [lindex $casd 1] casd_x
rect metal1 [expr {$casd_x - 0.13}] [expr {$cascode_gate - 0.45}] [expr {$casd_x + 0.39}] [expr {$cascode_gate + 0.105}]
drop [lindex $casd 2] 0.6 $vss_y
wire metal2 [expr {[lindex $casd 0 0] - 1.89}] $cascode_gate [expr {[lindex $cascode_a2 0 0] + 0.39}] $cascode_gate 0.29
tower 1 3 [contact_x $casp 0] 6.0
riser [contact_x $casp 0] [list 6.0 $cascode_gate]

# output bias sink, its drain up to the diode and the load gates
# The sink keeps the 2 um fingers of the VBN diode it copies, because wider fingers carry
# about a fifth more current at the same gate voltage.
set sink [put n 2 1 8 $sink_x $sink_y]
for {set index 0} {$index <= 8} {incr index 2} { drop [lindex $sink [expr {$index + 1}]] 2 $vss_y }
set outbias_sink [expr {$sink_y + 0.2}]
track $outbias_sink [lmap index {1 3 5 7} { contact_x $sink $index }]
set vbn_pin [expr {$sink_x + 0.7}]
wire metal3 $vbn_pin 0.15 $vbn_pin [expr {$sink_y + 1.125}] 0.3
via via2 $vbn_pin [expr {$sink_y + 1.125}]
set outbias_x [expr {$sink_x - 0.7}]
set gate_line [expr {$load_y + 5.625}]
riser $outbias_x [list $outbias_sink [expr {$load_y + 3.0}] $gate_line]

set diode [put p 8 0.5 2 $diode_x [expr {$load_y + 1.5}]]
drop [lindex $diode 2] 8 $vdd_upper_y
track [expr {$load_y + 3.0}] [list [contact_x $diode 0] [contact_x $diode 2]]
set load [put p 11 0.5 12 $load_x $load_y]
for {set index 0} {$index <= 12} {incr index 2} { drop [lindex $load [expr {$index + 1}]] 11 $vdd_upper_y }
wire metal2 [expr {$diode_x - 0.88}] $gate_line [expr {$load_x + 5.28}] $gate_line 0.2

# driver and OUT
set drive [put n 4 1 3 $drive_x $cascode_y]
drop [lindex $drive 2] 4 $vss_y
drop [lindex $drive 4] 4 $vss_y
set out_drive [expr {$cascode_y - 1.3}]
track $out_drive [list [contact_x $drive 0] [contact_x $drive 2]] 60.0
wire metal2 $first_x $cascode_gate [contact_x $drive 2] $cascode_gate 0.2
set out_y 22.0
track $out_y [lmap index {1 3 5 7 9 11} { contact_x $load $index }] {15.5 60.0}
riser 60.0 [list $out_drive $out_y]
set edge [expr {$width - 0.15}]
wire metal3 60.0 $out_y $edge $out_y 0.3
wire metal3 61.5 6.5 $edge 6.5 0.3
via via2 61.5 6.5

# Cc with its bottom plate on OUT and its top plate on ZERO
set capacitor [device cap_cmim w 14 l 14]
set via_stack [device via metalbot metal4 metaltop metal6]
load amplifier
place $capacitor $cap_x $cap_y
tower 2 5 15.5 $out_y

# Rz along the top, FIRST at its right end and ZERO at its left
set resistor [device rppd w 0.5 l 36 bar 0 guard 0]
load amplifier
place $resistor $resistor_x $resistor_y 90
set zero_x [expr {$resistor_x - 18.28}]
# the resistor's own Metal2 heads are under the minimum area, so they are drawn down to the vias
foreach x [list $zero_x $first_x] {
    rect metal2 [expr {$x - 0.2}] [expr {$resistor_y - 1.0}] [expr {$x + 0.2}] [expr {$resistor_y + 0.2}]
}
riser $first_x [list 7.6 $first_y $cascode_gate [expr {$resistor_y - 0.8}]]
tower 2 4 $zero_x [expr {$resistor_y - 0.8}]
place $via_stack $zero_x 31.6
rect metal4 [expr {$zero_x - 0.2}] 31.4 [expr {$zero_x + 0.2}] [expr {$resistor_y - 0.6}]
rect metal6 13.0 30.78 [expr {$zero_x + 0.82}] 32.42

# Magic writes no EXTBlock for rppd: mark the resistor's poly, grown by 0.18 um, by hand.
load $resistor
property MASKHINTS_EXTBLOCK "-0.43 -18.61 0.43 18.61"
load amplifier

# ports
pin INP metal3 $inp_pin 0.15
pin INN metal3 $inn_pin 0.15
pin TAIL metal3 $pair_x 0.15
pin VBP metal3 $vbp_pin 0.15
pin VBN metal3 $vbn_pin 0.15
pin OUT metal3 $edge $out_y
pin VDD_TAIL metal3 $edge 6.5
pin VDD metal1 1.0 $vdd_y
pin VSS metal1 1.0 $vss_y

# bias: IREF mirrors in the two bottom rows, their cascodes above, the PMOS reference on top

set top bias
cellname create bias
load bias

# floorplan
set width 24.4
set xref_y 1.4
set copy_y 3.15
set cascode_y 7.0
set casnd_y 10.6
set bn_y 11.3
set pcascode_y 16.1
set pref_y 23.9

# rails
set vss_y 0.25
set vss_middle_y 4.3
set vss_upper_y 9.6
set vdd_lower_y 13.26
set vdd_y 28.8
ptap 0.5 0.1 23.9 0.4
ptap 0.5 4.15 23.9 4.45
ptap 0.5 9.45 23.9 9.75
rect metal1 23.6 $vss_y 23.9 $vss_upper_y
rect nwell 0 12.8 $width 29.3
ntap 0.5 13.11 23.9 13.41
ntap 0.5 28.65 23.9 28.95
rect metal1 23.6 $vdd_lower_y 23.9 $vdd_y

# IREF mirror: xref below, its copies flipped above so that the gate heads meet
set xref [put n 1 4 5 12.0 $xref_y]
set caspi [put n 1 4 1 2.64 $copy_y 1]
set copies [put n 1 4 4 14.19 $copy_y 1]
foreach index {1 3 5} { drop [lindex $xref [expr {$index + 1}]] 1 $vss_y }
drop [lindex $caspi 2] 1 $vss_middle_y
foreach index {1 3} { drop [lindex $copies [expr {$index + 1}]] 1 $vss_middle_y }
# one Metal2 plate over both rows of gate heads
set iref_y [expr {($xref_y + $copy_y) / 2}]
rect metal2 0.3 [expr {$xref_y + 0.48}] 23.1 [expr {$copy_y - 0.48}]

set nrefsource_x 3.0
set iref_x 7.0
set nrefsource_lower [expr {$xref_y - 0.1}]
track $nrefsource_lower [lmap index {0 2 4} { contact_x $xref $index }] $nrefsource_x
set copy_via [expr {$copy_y + 0.1}]
foreach x [list [contact_x $caspi 0] [contact_x $copies 0] [contact_x $copies 2] [contact_x $copies 4]] {
    tower 1 3 $x $copy_via
}

# cascodes: xrefc, then xpgatec and xpoutc side by side
set refc [put n 4 1 5 4.2 $cascode_y]
set pgatec [put n 4 1 2 9.63 $cascode_y]
set poutc [put n 4 1 2 12.99 $cascode_y]
set vcasn_x 14.9
set vbp_x 21.9
set vbn_x 22.9
set pgate_x 3.8
# four Metal2 levels over the cascodes; the middle two carry two nets each, side by side
lassign [lmap offset {-1.7 -1.1 -0.5 0.1} { expr {$cascode_y + $offset} }] pgatesource_y shared_low shared_high pgate_y
set vcasn_gate [expr {$cascode_y + 2.125}]
track $pgatesource_y [list [contact_x $pgatec 1]] [list [contact_x $copies 0] [contact_x $copies 4]]
track $shared_low [lmap index {0 2 4} { contact_x $refc $index }] $iref_x
track $shared_low [list [contact_x $poutc 0] [contact_x $poutc 2]] $vbp_x
track $shared_high [lmap index {1 3 5} { contact_x $refc $index }] $nrefsource_x
track $shared_high [list [contact_x $poutc 1]] [contact_x $copies 2]
track $pgate_y [list [contact_x $pgatec 0] [contact_x $pgatec 2]] $pgate_x
wire metal2 [contact_x $refc 0] $vcasn_gate $vcasn_x $vcasn_gate 0.2
riser $nrefsource_x [list $nrefsource_lower $shared_high]
riser $iref_x [list $iref_y $shared_low]
riser [contact_x $copies 0] [list $copy_via $pgatesource_y]
riser [contact_x $copies 4] [list $copy_via $pgatesource_y]
riser [contact_x $copies 2] [list $copy_via $shared_high]

# VCASN and VBN diodes
set casnd [put n 0.6 4 1 16.5 $casnd_y]
set bn [put n 2 1 2 21.7 $bn_y]
rect metal1 [expr {[contact_x $casnd 0] - 0.13}] [expr {$casnd_y + 0.1}] [expr {[contact_x $casnd 0] + 0.39}] [expr {$casnd_y + 0.53}]
drop [lindex $casnd 2] 0.6 $vss_upper_y
foreach index {0 2} {
    set x [contact_x $bn $index]
    rect metal1 [expr {$x - 0.13}] [expr {$bn_y + 0.7}] [expr {$x + 0.13}] [expr {$bn_y + 1.23}]
}
drop [lindex $bn 2] 2 $vss_upper_y

# PMOS cascodes, the VCASP pair beyond them, each group ending in a dummy
set prefc [put p 4 1 2 2.0 $pcascode_y]
set noutc [put p 4 1 2 5.77 $pcascode_y]
tie [put p 4 1 1 8.81 [expr {$pcascode_y - 0.19}] 1] 4 $vdd_lower_y
tie [put p 1.5 3 1 12.2 [expr {$pcascode_y + 1.06}] 1] 1.5 $vdd_lower_y
set casp [put p 1.5 3 2 18.28 [expr {$pcascode_y + 1.25}]]
drop [lindex $casp 2] 1.5 $vdd_lower_y
set vcasp_gate [expr {$pcascode_y + 2.125}]
# xcaspd drain to its gate head
set x [contact_x $casp 2]
rect metal1 [expr {$x - 0.13}] [expr {$vcasp_gate - 0.5}] [expr {$x + 0.13}] [expr {$vcasp_gate + 0.105}]
wire metal2 [contact_x $caspi 0] $vcasp_gate [contact_x $casp 2] $vcasp_gate 0.2

# PMOS cascode tracks
set vbn_y [expr {$pcascode_y - 1.8}]
set pgate_cascode [expr {$pcascode_y - 1.1}]
set source_via [expr {$pcascode_y - 0.5}]
track $vbn_y [list [contact_x $noutc 0] [contact_x $noutc 2]] $vbn_x
track $pgate_cascode [list [contact_x $prefc 0] [contact_x $prefc 2]] $pgate_x
tower 1 3 [contact_x $prefc 1] $source_via
tower 1 3 [contact_x $noutc 1] $source_via
tower 1 3 [contact_x $casp 0] [expr {$pcascode_y + 1.0}]

# PMOS reference: xpref and xnout ABBA with a dummy, then the VBP diode
set pref [put p 8 2 4 5.4 $pref_y 1]
tie [put p 8 2 1 12.36 $pref_y 1] 8 $vdd_y
set bp [put p 4 1 2 21.5 [expr {$pref_y - 2.0}] 1]
foreach index {1 3} { drop [lindex $pref [expr {$index + 1}]] 8 $vdd_y }
drop [lindex $bp 2] 4 $vdd_y
set pref_gate [expr {$pref_y - 4.125}]
set prefsource_y [expr {$pref_y - 2.9}]
set noutsource_y [expr {$pref_y - 2.3}]
track $prefsource_y [list [contact_x $pref 0] [contact_x $pref 4]] [contact_x $prefc 1]
track $noutsource_y [list [contact_x $pref 2]] [contact_x $noutc 1]
track $prefsource_y [list [contact_x $bp 0] [contact_x $bp 2]] $vbp_x

# risers between the rows
riser [contact_x $caspi 0] [list $copy_via $vcasp_gate]
riser $pgate_x [list $pgate_y $pgate_cascode $pref_gate]
riser [contact_x $prefc 1] [list $source_via $prefsource_y]
riser [contact_x $noutc 1] [list $source_via $noutsource_y]
riser $vcasn_x [list $shared_high $vcasn_gate [expr {$casnd_y + 0.425}] [expr {$pcascode_y + 1.0}]]
riser $vbp_x [list $shared_low $pref_gate $prefsource_y 27.8]
riser $vbn_x [list [expr {$bn_y + 1.125}] $vbn_y]
wire metal3 $vbn_x $vbn_y $vbn_x 28.6 0.3

# pins
wire metal2 $vcasn_x $shared_high 24.0 $shared_high 0.3
via via2 24.0 $shared_high
wire metal2 $vbp_x 27.8 24.0 27.8 0.3
via via2 24.0 27.8
wire metal3 $vbn_x 28.6 24.25 28.6 0.3
wire metal3 0.15 $iref_y 0.5 $iref_y 0.3
via via2 0.5 $iref_y
pin IREF metal3 0.15 $iref_y
pin VCASP metal3 0.15 12.0
pin VCASN metal3 24.25 $shared_high
pin VBP metal3 24.25 27.8
pin VBN metal3 24.25 28.6
pin VDD metal1 1.0 $vdd_y
pin VSS metal1 1.0 $vss_y

# booster: leg array, dynamic current source and the mirror into the amplifier tail

set top booster
cellname create booster
load booster

# wire through a corner, first along x
proc bend {layer x1 y1 x2 y2 {width 0.2}} {
    wire $layer $x1 $y1 $x2 $y1 $width
    wire $layer $x2 $y1 $x2 $y2 $width
}

# a bare cut where two lines of minimum width cross
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 and via2 on one spot, Metal2 grown to its minimum area over the given offsets
proc hop {x y {grow {-0.15 -0.25 0.15 0.25}}} {
    via via1 $x $y
    via via2 $x $y
    lassign $grow x1 y1 x2 y2
    rect metal2 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# vertical Metal2 strap, its ends 0.05 past the end cuts as a line end must enclose a via so
proc strap {x y1 y2} {
    wire metal2 $x [expr {min($y1, $y2) - 0.05}] $x [expr {max($y1, $y2) + 0.05}]
}

# Magic's orientation 90 turns a cell clockwise and 270 counter-clockwise. A device placed by fet
# keeps its contacts and gate point, and a point of a contact is given along the finger from the
# device's centre, as if the device stood upright.
proc fet {name spec x y {orientation 0}} {
    global fets
    set device [transistor {*}$spec]
    place [lindex $device 0] $x $y $orientation
    set fets($name) [list $spec $x $y $orientation [lindex $device 2] [lrange $device 3 end]]
}
proc turn {orientation dx dy} {
    switch $orientation {
        0 { list $dx $dy }
        90 { list $dy [expr {-$dx}] }
        270 { list [expr {-$dy}] $dx }
    }
}
proc contact {name k {along 0}} {
    lassign $::fets($name) spec x y orientation gate contacts
    lassign [turn $orientation [lindex $contacts $k 0] $along] dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}]
}
proc gate {name {up 0}} {
    lassign $::fets($name) spec x y orientation gate contacts
    lassign [turn $orientation [lindex $gate 0] [expr {[lindex $gate 1] + $up}]] dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# leg array
# Each row holds one bank, p n n p from the bottom, so that a row's gate straps abut into its
# side-node line. With the banks alternating inside the rows, each side node would need a line
# along every row on top of its units' own straps, about 0.7 fF a unit. Rows 0 and 1 face across
# channel A, rows 2 and 3 across channel B, rows 1 and 2 share their siden straps, and columns 0
# and 10 hold the dummies.
set unit [transistor n 0.2 0.13 4]
set switch [transistor n 0.2 0.13 1]
set pitch 2.8
set array_x 1.29
set array_y 3.4
set rows {
    0 -1  0.0   {p3 p3 p2 dp p1 dp p2 p3 p3}
    1  1  5.6   {n3 n3 n2 n0 n1 dn n2 n3 n3}
    2 -1  7.58  {n3 n3 n2 dn n1 dn n2 n3 n3}
    3  1  13.18 {p3 p3 p2 dp p1 p0 p2 p3 p3}
}
foreach {row sign y groups} $rows {
    set row_y($row) [expr {$array_y + $y}]
    set row_sign($row) $sign
}
proc column_x {column} { expr {$::array_x + $column * $::pitch} }

# a point of a row, given as if the row faced up with its switches below the units
proc at {row column dx dy} {
    list [expr {[column_x $column] + $dx}] [expr {$::row_y($row) + $::row_sign($row) * $dy}]
}
proc row_rect {layer row column x1 y1 x2 y2} {
    rect $layer {*}[at $row $column $x1 $y1] {*}[at $row $column $x2 $y2]
}
proc row_y {row dy} { lindex [at $row 0 0 $dy] 1 }

# Metal3 lanes across the rows, offsets within a column
array set lane {A -1.32 B -0.855 C -0.38 D 0.08 E 0.54 F 1.0}

# Metal2 band tracks between each row's units and switches
# The switches stand 1.7 um off their units, so that the nearest track keeps 0.8 um from the
# side-node straps. At 0.27 um the legs' tracks added 7 fF to each side node.
proc track_y {row track} { row_y $row [expr {-0.665 - 0.46 * ($track - 1)}] }

# units, switches and their own wiring
foreach {row sign y groups} $rows {
    set orientation [expr {$sign > 0 ? 0 : "v"}]
    set switch_orientation [expr {$sign > 0 ? 180 : "h"}]
    set groups [list dummy {*}$groups dummy]
    foreach group $groups column [lsearch -all $groups *] {
        place [lindex $unit 0] {*}[at $row $column 0 0] $orientation

        # bottom contact into the channel, with a substrate tie on the way
        row_rect metal1 $row $column 0.99 -0.56 1.29 -1.1
        row_rect metal1 $row $column 0.75 -1.1 1.29 -2.25
        hop {*}[at $row $column $lane(F) -2.1] {-0.35 -0.15 0.15 0.15}
        lassign [at $row $column 0.8 -1.9] x1 y1
        lassign [at $row $column 1.2 -1.5] x2 y2
        ptap $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]

        switch -glob $group {
            dummy {
                # every contact and the gate on VSS, so that LVS drops it
                row_rect metal1 $row $column -1.29 -0.56 1.29 -0.11
                row_rect metal1 $row $column -1.29 -0.56 -0.99 0.445
            }
            d? {
                # residual diode: top contact on its own gate strap
                row_rect metal1 $row $column -1.29 -0.56 -0.99 0.445
            }
            default {
                place [lindex $switch 0] {*}[at $row $column -0.855 -1.7] $switch_orientation
                # source jumped to the top contact, drain down to the channel line
                row_rect metal1 $row $column -1.29 -1.75 -0.99 -0.11
                row_rect metal1 $row $column -0.46 -1.14 -0.26 -2.7
            }
        }
    }

    # gate straps of the row joined into one side-node line
    for {set column 1} {$column < 9} {incr column} {
        row_rect metal2 $row $column 1.14 0.24 [expr {$pitch - 1.14}] 0.44
    }
}

# mirror line along the middle of each channel, out to the exit lane in dummy column 10
foreach row {0 2} {
    set y [row_y $row -2.8]
    wire metal1 [expr {[column_x 1] - 0.4}] $y [expr {[column_x 10] + $lane(C) + 0.05}] $y
}

# band tracks: row, track, net, first and last column
# The longest runs take the tracks farthest from the straps.
set tracks {
    0 1 legp1 5 5   0 2 legp2 3 7   0 3 legp3 1 9
    1 1 legn1 5 5   1 2 legn2 3 7   1 3 legn3 1 9
    2 1 CODE0 4 6   2 2 CODE3 1 9
    2 3 legn3 1 2   2 3 legn2 3 3   2 3 legn1 5 5   2 3 legn2 7 7   2 3 legn3 8 9
    3 1 CODE2 3 7   3 2 switchp3 1 9
    3 3 legp3 1 2   3 3 legp2 3 3   3 3 legp1 5 5   3 3 legp2 7 7   3 3 legp3 8 9
}
foreach {row track net first last} $tracks {
    set y [track_y $row $track]
    wire metal2 [expr {[column_x $first] - 1.4}] $y [expr {[column_x $last] + 0.62}] $y
    set track_of($row,$net) $track
}

# each leg's top contact up to its own track
set leg_nets {p3 legp3 p2 legp2 p1 legp1 n3 legn3 n2 legn2 n1 legn1}
foreach {row sign y groups} $rows {
    foreach group $groups column {1 2 3 4 5 6 7 8 9} {
        if {![dict exists $leg_nets $group]} continue
        set track $track_of($row,[dict get $leg_nets $group])
        cut via1 [lindex [at $row $column -1.14 0] 0] [track_y $row $track]
    }
}

# lanes: column, lane, net, the points it joins
# A point is a switch gate end (stub), a band track (t1 to t3), a gate strap, a channel line or a
# VSS drop, each of a row.
set lanes {
    1 B switchp3 {stub 0 stub 3 t2 3}   1 A CODE3 {stub 1 stub 2 t2 2}
    2 B switchp3 {stub 0 stub 3 t2 3}   2 A CODE3 {stub 1 stub 2 t2 2}
    8 B switchp3 {stub 0 stub 3 t2 3}   8 A CODE3 {stub 1 stub 2 t2 2}
    9 B switchp3 {stub 0 stub 3 t2 3}   9 A CODE3 {stub 1 stub 2 t2 2}
    3 B CODE2 {stub 0 stub 1 stub 2 stub 3 t1 3}
    7 B CODE2 {stub 0 stub 1 stub 2 stub 3 t1 3}
    4 B CODE0 {stub 1 t1 2}
    6 B CODE0 {stub 3 t1 2}
    5 B CODE1 {stub 0 stub 1 stub 2 stub 3}
    1 D legp3 {t3 0 t3 3}   9 D legp3 {t3 0 t3 3}
    3 D legp2 {t2 0 t3 3}   7 D legp2 {t2 0 t3 3}
    5 D legp1 {t1 0 t3 3}
    1 E legn3 {t3 1 t3 2}   9 E legn3 {t3 1 t3 2}
    3 E legn2 {t2 1 t3 2}   7 E legn2 {t2 1 t3 2}
    5 E legn1 {t1 1 t3 2}
    4 D siden {strap 1}
    10 C mirror {channel 0 channel 2}
}
for {set column 0} {$column <= 10} {incr column} {
    lappend lanes $column F VSS {vss 0 vss 1 vss 2 vss 3}
}
foreach {column name net points} $lanes {
    set x [expr {[column_x $column] + $lane($name)}]
    set ys {}
    foreach {kind row} $points {
        switch -glob $kind {
            stub {
                set y [row_y $row -2.54]
                if {$name eq "A"} {
                    # the gate end reaches over to lane A
                    row_rect metal2 $row $column [expr {$lane(A) - 0.15}] -2.69 -0.755 -2.39
                }
                cut via2 $x $y
            }
            t? { set y [track_y $row [string index $kind 1]] ; cut via2 $x $y }
            strap { set y [row_y $row 0.34] ; cut via2 $x $y }
            channel { set y [row_y $row -2.8] ; hop $x $y }
            vss { set y [row_y $row -2.1] }
        }
        lappend ys $y
    }
    set ends($column,$name) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    # ends 0.05 past the last cut, which an end must enclose by that much
    lassign $ends($column,$name) y1 y2
    wire metal3 $x [expr {$y1 - 0.05}] $x [expr {$y2 + 0.05}]
}

# VSS rail under the array, every column's VSS lane dropped onto it
# Column 0's lane stops above row 0 and its dummy takes VSS down instead, so that the sidep jogs
# below can pass.
set rail_y [expr {$array_y - 2.3}]
ptap 0.2 [expr {$rail_y - 0.15}] [expr {[column_x 10] + 1.09}] [expr {$rail_y + 0.15}]
for {set column 1} {$column <= 10} {incr column} {
    set x [expr {[column_x $column] + $lane(F)}]
    wire metal3 $x $rail_y $x [lindex $ends($column,F) 0]
    hop $x $rail_y {-0.35 -0.15 0.15 0.15}
}
rect metal1 [expr {[column_x 0] + 0.2}] $rail_y [expr {[column_x 0] + 0.6}] [row_y 0 0.3]

# sidep: the two outer rows joined over dummy column 0
set join_x [expr {[column_x 0] + $lane(A)}]
foreach row {0 3} {
    set y [row_y $row 0.34]
    cut via2 [expr {[column_x 1] - 0.9}] $y
    wire metal3 $join_x $y [expr {[column_x 1] - 0.85}] $y
}
wire metal3 $join_x [row_y 0 0.34] $join_x [row_y 3 0.34]

# code lines down to the bottom edge
# xswitchp3's gates have a lane of their own, joined to CODE3 at the one spot below.
set switch_gate(p3) CODE3
set link_y [expr {$array_y - 1.5}]
set exits {CODE3 2 A CODE2 3 B CODE1 5 B CODE0 4 B}
foreach {net column name} $exits {
    set x [expr {[column_x $column] + $lane($name)}]
    wire metal3 $x 0.15 $x [lindex $ends($column,$name) 0]
    pin $net metal3 $x 0.15
}
set landing(CODE3) [expr {[column_x 2] + $lane(A)}]
set landing(VSS) [expr {[column_x 2] + $lane(F)}]
set x [expr {[column_x 2] + $lane(B)}]
wire metal3 $x $link_y $x [lindex $ends(2,B) 0]
wire metal3 $x $link_y $landing($switch_gate(p3)) $link_y

# dynamic current source
# cascodes and pair, one above the other, matched as d A B B A d about the siden exit
set strip_x {7.0 8.9 11.3 13.7 16.1 18.0}
set cascode_y 20.6
set pair_y 26.3
foreach x $strip_x role {dummy p n n p dummy} number {0 1 2 3 4 5} {
    if {$role eq "dummy"} {
        fet cascode$number {n 5 0.5 1} $x $cascode_y
        fet pair$number {p 4 0.5 1} $x $pair_y
    } else {
        fet cascode$number {n 5 0.5 2} $x $cascode_y
        fet pair$number {p 4 0.5 2} $x $pair_y
    }
    set role_of($number) $role
}

# cascode sources on Metal2 under the strips: sinkp, sinkn
set sinkp_y [expr {$cascode_y - 2.15}]
set sinkn_y [expr {$cascode_y - 1.65}]
set drain_y [expr {$cascode_y - 1.05}]
foreach number {1 2 3 4} {
    set y [expr {$role_of($number) eq "p" ? $sinkp_y : $sinkn_y}]
    foreach k {0 2} { cut via1 [lindex [contact cascode$number $k] 0] $y }
    hop {*}[list [lindex [contact cascode$number 1] 0] $drain_y]
}
wire metal2 [expr {[lindex [contact cascode1 0] 0] - 0.1}] $sinkp_y 20.0 $sinkp_y
wire metal2 [expr {[lindex [contact cascode2 0] 0] - 0.1}] $sinkn_y 20.0 $sinkn_y

# side nodes up through the cascode and pair drains, sidep from the top strap, siden from its lane
set pair_drain_y [expr {$pair_y - 1.0}]
set top_strap_y [row_y 3 0.34]
foreach number {1 4} {
    set x [lindex $strip_x $number]
    cut via2 $x $top_strap_y
    wire metal3 $x [expr {$top_strap_y - 0.05}] $x $pair_drain_y
}
set siden_x [expr {[column_x 4] + $lane(D)}]
wire metal3 $siden_x [lindex $ends(4,D) 1] $siden_x $drain_y
wire metal3 [lindex $strip_x 2] $drain_y [lindex $strip_x 3] $drain_y
foreach number {2 3} {
    set x [lindex $strip_x $number]
    wire metal3 $x $drain_y $x $pair_drain_y
}

# VCASN above the cascode gates, out to the left edge
set vcasn_y [expr {$cascode_y + 3.6}]
foreach number {1 2 3 4} {
    lassign [gate cascode$number] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$vcasn_y + 0.1}]
}
wire metal2 -0.03 $vcasn_y 34.1 $vcasn_y

# dummies: contacts and gate on one rail, VSS from the array's lanes and VDD from the top rail
set vss_tie_y [expr {$cascode_y - 2.61}]
foreach number {0 5} column {1 6} {
    set x [lindex $strip_x $number]
    set lane_x [expr {[column_x $column] + $lane(F)}]
    rect metal1 [expr {$x - 0.57}] [expr {$cascode_y + 2.3}] [expr {$x + 0.57}] \
        [expr {$cascode_y + 2.73}]
    rect metal1 [expr {min($x, $lane_x) - 0.57}] [expr {$vss_tie_y - 0.15}] \
        [expr {max($x, $lane_x) + 0.57}] [expr {$cascode_y - 2.3}]
    wire metal3 $lane_x [lindex $ends($column,F) 1] $lane_x $vss_tie_y
    hop $lane_x $vss_tie_y {-0.35 -0.15 0.15 0.15}
    rect metal1 [expr {$x - 0.57}] [expr {$pair_y + 1.8}] [expr {$x + 0.57}] [expr {$pair_y + 2.23}]
    rect metal1 [expr {$x - 0.2}] [expr {$pair_y + 2.0}] [expr {$x + 0.2}] 31.15
}

# pair: common under the strips and on through the tail's drains, drains dropped to the side nodes
set common_y [expr {$pair_y - 1.65}]
foreach number {1 2 3 4} {
    foreach k {0 2} { cut via1 [lindex [contact pair$number $k] 0] $common_y }
    hop [lindex $strip_x $number] $pair_drain_y
}
# The tail is fifteen 4 um fingers, the bias's VBP unit, in a row of eight over a row of seven whose
# contacts line up, odd contacts on common and even ones on VDD.
set tail_x 25.4
set tail_low_y 21.1
fet tail {p 4 1 8} $tail_x $pair_y
fet tail_low {p 4 1 7} [expr {$tail_x - 0.69}] $tail_low_y
foreach k {1 3 5 7} { cut via1 [lindex [contact tail $k] 0] $common_y }
wire metal2 [expr {[lindex [contact pair1 0] 0] - 0.1}] $common_y \
    [expr {[lindex [contact tail 7] 0] + 0.1}] $common_y
set common_low_y [expr {$tail_low_y + 1.3}]
foreach k {1 3 5 7} { cut via1 [lindex [contact tail_low $k] 0] $common_low_y }
wire metal2 [expr {[lindex [contact tail_low 1] 0] - 0.1}] $common_low_y \
    [expr {[lindex [contact tail_low 7] 0] + 0.1}] $common_low_y
foreach k {1 5} {
    set x [lindex [contact tail_low $k] 0]
    cut via2 $x $common_low_y
    wire metal3 $x [expr {$common_low_y - 0.05}] $x [expr {$common_y + 0.05}]
    cut via2 $x $common_y
}

# pair gates: INP on Metal2 across the A strips, INN on Metal3 across the B strips
set inp_y [expr {$pair_y + 3.3}]
set inn_y [expr {$pair_y + 2.6}]
foreach number {1 4} {
    lassign [gate pair$number] x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$inp_y + 0.1}]
}
wire metal2 [lindex [gate pair1] 0] $inp_y [lindex [gate pair4] 0] $inp_y
foreach number {2 3} { cut via2 [lindex [gate pair$number] 0] $inn_y }
wire metal3 [expr {[lindex [gate pair2] 0] - 0.05}] $inn_y \
    [expr {[lindex [gate pair3] 0] + 0.05}] $inn_y

# tail: sources up to the VDD rail on Metal3 beyond the last contact, gates on VBP
set vbp_y 30.45
set vdd_y 31.0
set tail_vdd_x [lindex [contact tail 8] 0]
set vdd_low_y [expr {$tail_low_y - 1.3}]
foreach k {0 2 4 6 8} { cut via1 [lindex [contact tail $k] 0] 27.6 }
wire metal2 [expr {[lindex [contact tail 0] 0] - 0.1}] 27.6 [expr {$tail_vdd_x + 0.1}] 27.6
foreach k {0 2 4 6} { cut via1 [lindex [contact tail_low $k] 0] $vdd_low_y }
wire metal2 [expr {[lindex [contact tail_low 0] 0] - 0.1}] $vdd_low_y [expr {$tail_vdd_x + 0.15}] $vdd_low_y
foreach y [list $vdd_low_y 27.6] { cut via2 $tail_vdd_x $y }
wire metal3 $tail_vdd_x [expr {$vdd_low_y - 0.05}] $tail_vdd_x $vdd_y
hop $tail_vdd_x $vdd_y {-0.15 -0.15 0.35 0.15}
lassign [gate tail] x y
rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$vbp_y + 0.1}]
# the lower row's gate head, right under the upper row's, up on Metal3
lassign [gate tail_low] x low
cut via2 $x [expr {$low + 0.5}]
wire metal3 $x [expr {$low + 0.45}] $x [expr {$y + 0.45}]
cut via2 $x [expr {$y + 0.4}]

# rails: VDD across the top with its n-taps, VSS along the bottom of the array
rect metal1 -0.13 [expr {$vdd_y - 0.15}] 35.5 [expr {$vdd_y + 0.15}]
ntap 6.35 [expr {$vdd_y - 0.15}] 29.55 [expr {$vdd_y + 0.15}]
ntap 31.55 [expr {$vdd_y - 0.15}] 35.15 [expr {$vdd_y + 0.15}]
rect nwell 6.0 23.85 31.6 31.5
rect nwell 19.3 18.7 30.3 23.85
rect metal1 30.0 [expr {$rail_y - 0.15}] 31.95 [expr {$rail_y + 0.15}]
pin VDD metal1 0.5 $vdd_y
pin VSS metal1 0.5 $rail_y

# mirror, copy and standing current, in the strip between the array and the sinks
# The mirror node stays on Metal1 from channel A into the mirror's drain and the standing
# device's drain.
fet mirror {p 6 0.25 1} 32.0 8.8
fet copy {p 1.6 0.25 1} 32.0 14.3
fet standing {n 0.4 4 1} 32.0 2.65 90
rect nwell 30.9 5.395 34.5 16.2
set channel_a [row_y 0 -2.8]
wire metal1 [expr {[column_x 10] + $lane(C)}] $channel_a [lindex [contact mirror 0] 0] $channel_a
lassign [contact mirror 0] x
rect metal1 [expr {$x - 0.13}] 11.5 [expr {$x + 0.215}] 12.03
rect metal1 [expr {$x - 0.13}] 4.9 [expr {$x + 0.13}] 5.9
lassign [contact standing 1] x y
rect metal1 [expr {$x - 0.445}] [expr {$rail_y - 0.15}] [expr {$x - 0.2}] $y

# the copy's gate from the mirror's gate, around the copy's contacts
lassign [gate mirror] gx gy
lassign [gate copy] cx cy
bend metal2 $gx [expr {$gy + 0.75}] 32.95 [expr {$cy + 0.45}]
wire metal2 32.95 [expr {$cy + 0.45}] $cx [expr {$cy + 0.45}]
lassign [contact copy 0] x
hop $x [expr {$cy - 0.625}]
wire metal3 $x [expr {$cy - 0.625}] $x 31.35
pin TAIL metal3 $x 31.35
lassign [contact copy 1] x
hop $x [expr {$cy - 1.225}]
wire metal3 $x [expr {$cy - 1.225}] $x 31.35
pin VDD_BOOST metal3 $x 31.35

# mirror and copy n-taps, on VDD through the mirror's source
ntap 33.3 6.5 33.6 15.5
lassign [contact mirror 1] x
rect metal1 [expr {$x - 0.13}] 6.0 33.65 6.6
hop 33.45 15.3 {-0.15 -0.15 0.15 0.35}
wire metal3 33.45 15.3 33.45 $vdd_y
hop 33.45 $vdd_y {-0.15 -0.15 0.35 0.15}

# sinks: four strips of eight 2.44 um fingers side by side, turned on their sides, sinkp sinkn sinkn
# sinkp in the outer two and sinkn sinkp sinkp sinkn in the inner two between VSS contacts, a
# dummy at each end
# Fingers near the replica's 4 um carry the replica's current density; 9.75 um fingers carried
# more and closed the booster's dead zone for good.
set sink_y 12.75
set outer {VSS sinkp VSS sinkn VSS sinkn VSS sinkp VSS}
set inner {VSS sinkn VSS sinkp VSS sinkp VSS sinkn VSS}
set strips [list a 37.0 $outer b 40.2 $inner c 43.4 $inner d 46.6 $outer]
foreach {strip x nets} $strips {
    fet sinks_$strip {n 2.44 2 8} $x $sink_y 270
    fet sink_low_$strip {n 2.44 2 1} $x [expr {$sink_y - 11.41}] 270
    fet sink_high_$strip {n 2.44 2 1} $x [expr {$sink_y + 11.41}] 270
    foreach net {VSS sinkp sinkn} dx {0.65 0 -0.65} { set strap_x($strip,$net) [expr {$x + $dx}] }
    foreach net $nets k [lsearch -all $nets *] {
        cut via1 $strap_x($strip,$net) [lindex [contact sinks_$strip $k] 1]
    }
    foreach name [list sink_low_$strip sink_high_$strip] {
        foreach k {0 1} { cut via1 $strap_x($strip,VSS) [lindex [contact $name $k] 1] }
        # the dummy's gate head onto its own contacts
        lassign [gate $name] gx gy
        lassign [contact $name 0] x1 y1
        lassign [contact $name 1] x2 y2
        rect metal1 [expr {$gx - 0.105}] [expr {min($y1, $y2) - 0.13}] [expr {$x - 0.9}] \
            [expr {max($y1, $y2) + 0.13}]
    }
    strap $strap_x($strip,VSS) [lindex [contact sink_low_$strip 0] 1] [lindex [contact sink_high_$strip 1] 1]
    set first [lsearch $nets sinkp]
    set reach [expr {$first == 1 ? [lindex [contact sinks_$strip 7] 1] : $sinkp_y}]
    strap $strap_x($strip,sinkp) [lindex [contact sinks_$strip $first] 1] $reach
    set first [lsearch $nets sinkn]
    set reach [expr {$first == 1 ? [lindex [contact sinks_$strip 7] 1] : $sinkn_y}]
    strap $strap_x($strip,sinkn) [lindex [contact sinks_$strip $first] 1] $reach
    set gate_x($strip) [lindex [gate sinks_$strip] 0]
}
# the strips' gate straps joined on Metal3
foreach strip {a b c d} { cut via2 $gate_x($strip) 21.5 }
wire metal3 [expr {$gate_x(a) - 0.05}] 21.5 [expr {$gate_x(d) + 0.05}] 21.5

# the sinks' VSS back to the rail over the standing device, whose gate head crosses the rail's
# line, and over the sinks' gate straps
wire metal2 30.8 [expr {$rail_y - 0.05}] 30.8 5.05
cut via1 30.8 $rail_y
cut via2 30.8 5.0
wire metal3 30.75 5.0 [expr {$strap_x(d,VSS) + 0.05}] 5.0
foreach strip {a b c d} { cut via2 $strap_x($strip,VSS) 5.0 }

# cascode sources over to the sinks, on Metal3 past the sinks' gate straps
foreach net {sinkp sinkn} y [list $sinkp_y $sinkn_y] {
    wire metal2 20.0 $y 34.6 $y
    cut via2 34.5 $y
    wire metal3 34.45 $y [expr {$strap_x(d,$net) + 0.05}] $y
    foreach strip {a b c d} { cut via2 $strap_x($strip,$net) $y }
}

# replica over the sinks: source, sink and cascode side by side
fet replica_source {p 4 1 2} 33.4 28.25
fet replica_sink {n 4 2 2} 38.6 28.3
fet replica_cascode {n 2 0.5 2} 43.0 28.6
rect nwell 31.2 25.81 35.5 31.5
set reference_y 29.1
set reference_sink_y 27.9
foreach name {replica_source replica_cascode} {
    foreach k {0 2} { cut via1 [lindex [contact $name $k] 0] $reference_y }
}
wire metal2 [expr {[lindex [contact replica_source 0] 0] - 0.1}] $reference_y \
    [expr {[lindex [contact replica_cascode 2] 0] + 0.1}] $reference_y
foreach name {replica_sink replica_cascode} {
    cut via1 [lindex [contact $name 1] 0] $reference_sink_y
}
wire metal2 [expr {[lindex [contact replica_sink 1] 0] - 0.1}] $reference_sink_y \
    [expr {[lindex [contact replica_cascode 1] 0] + 0.1}] $reference_sink_y
# replica sink's sources straight down onto the dummies' contacts of strips a and b
foreach k {0 2} {
    lassign [contact replica_sink $k] x
    rect metal1 [expr {$x - 0.13}] [lindex [contact sink_high_a 1] 1] [expr {$x + 0.13}] 26.5
}
# reference to the replica sink's gate and the sinks' gate strap
lassign [gate replica_sink] x y
cut via2 $x [expr {$y + 0.4}]
wire metal3 $x [expr {$reference_y - 0.05}] $x [expr {$y + 0.45}]
cut via2 $x $reference_y
set x $gate_x(a)
wire metal3 $x 21.45 $x [expr {$reference_y + 0.05}]
cut via2 $x $reference_y
# replica source's own VDD on the mirror's VDD lane
hop {*}[list 33.45 27.0] {-0.15 -0.15 0.15 0.35}

# VBP from the left edge over the pair to the tail and the replica source
lassign [gate replica_source] x y
wire metal2 -0.03 $vbp_y [expr {$x + 0.1}] $vbp_y

# VCASN on to the replica cascode, above the sink dummy
lassign [gate replica_cascode] x y
bend metal2 34.0 $vcasn_y 34.0 25.85
wire metal2 34.0 25.85 44.6 25.85
wire metal2 44.6 25.85 44.6 30.2
wire metal2 44.6 30.2 $x 30.2
rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] 30.3

# VBN along the bottom edge, under the code lines, to the standing device's gate
# The long gate head runs along the device, so the line meets its lower end.
set vbn_y 0.55
wire metal2 -0.03 $vbn_y 32.37 $vbn_y
rect metal2 32.18 [expr {$vbn_y - 0.1}] 32.47 0.9

# bias pins on Metal3 at the left edge
foreach net {VBP VCASN VBN} y [list $vbp_y $vcasn_y $vbn_y] {
    cut via2 0.02 $y
    rect metal3 -0.13 [expr {$y - 0.25}] 0.17 [expr {$y + 0.25}]
    pin $net metal3 0.02 $y
}

# pair inputs up to the top edge
set x 9.3
cut via2 $x $inp_y
wire metal3 $x [expr {$inp_y - 0.05}] $x 31.35
pin INP metal3 $x 31.35
set x [expr {([lindex [gate pair2] 0] + [lindex [gate pair3] 0]) / 2}]
wire metal3 $x $inn_y $x 31.35
pin INN metal3 $x 31.35

# floorplan: bias bottom left, booster bottom right, amplifier across the top

set top column_core
cellname create column_core
load column_core

set booster_x 27.0
set amplifier_x 10.5
set amplifier_y 35.3

proc instance {cell name x y} {
    place $cell $x $y
    identify $name
}
instance bias xbias 0 0
instance booster xbooster $booster_x 0
instance amplifier xamplifier $amplifier_x $amplifier_y

# channel between bias and booster: bias lines up on Metal4, pins met by Metal3 stubs
set vbn_x 25.0
set vbp_x 25.6
set vcasn_x 26.2
set booster_pin_x [expr {$booster_x + 0.02}]
proc stub {x1 x2 y} {
    wire metal3 $x1 $y $x2 $y 0.3
}
proc landing {x y} { via via3 $x $y }

stub 24.25 $vcasn_x 6.5
stub $booster_pin_x $vcasn_x 24.2
wire metal4 $vcasn_x 6.5 $vcasn_x 24.2 0.3
landing $vcasn_x 6.5
landing $vcasn_x 24.2

# gap between the lower blocks and the amplifier: one Metal4 track a net, Metal3 stubs to the pins
set gap_y(VDD_BOOST) 32.0
set gap_y(tail) 32.55
set gap_y(INP) 33.1
set gap_y(INN) 33.65
set gap_y(vbp) 34.2
set gap_y(vbn) 34.75
set east 75.3
set booster_top 31.35
set amplifier_bottom [expr {$amplifier_y + 0.15}]

# net, booster pin x, amplifier pin x, track end (a port at the east edge)
set crossings [list \
    VDD_BOOST [expr {$booster_x + 32.315}] {}                             $east \
    tail      [expr {$booster_x + 31.685}] [expr {$amplifier_x + 45.5}]   {} \
    INP       [expr {$booster_x + 9.30}]   [expr {$amplifier_x + 41.6}]   $east \
    INN       [expr {$booster_x + 12.06}]  [expr {$amplifier_x + 48.8}]   $east]
foreach {net low high end} $crossings {
    set y $gap_y($net)
    set xs [concat $low $high $end]
    wire metal4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.3
    wire metal3 $low $booster_top $low $y 0.3
    landing $low $y
    if {$high ne ""} {
        wire metal3 $high $y $high $amplifier_bottom 0.3
        landing $high $y
    }
    if {$end ne ""} { pin $net metal4 $end $y }
}

# VBP and VBN from the bias corner up the channel and along the gap to the amplifier
foreach net {vbp vbn} x [list $vbp_x $vbn_x] bias_y {27.8 28.6} amplifier_pin {30.0 24.7} {
    set y $gap_y($net)
    set high [expr {$amplifier_x + $amplifier_pin}]
    stub 24.25 $x $bias_y
    landing $x $bias_y
    wire metal4 $x $bias_y $x $y 0.3
    wire metal4 $x $y $high $y 0.3
    wire metal3 $high $y $high $amplifier_bottom 0.3
    landing $high $y
}
stub $booster_pin_x $vbp_x 30.45
landing $vbp_x 30.45
stub $booster_pin_x $vbn_x 0.55
landing $vbn_x 0.55
wire metal4 $vbn_x 0.55 $vbn_x 28.6 0.3

# supplies: the lower blocks' rails bridged across the channel, spines on the west edge to the
# amplifier's rails
rect metal1 23.6 0.1 [expr {$booster_x + 0.4}] 0.4
rect metal1 [expr {$booster_x + 0.1}] 0.1 [expr {$booster_x + 0.4}] 1.25
rect metal1 23.6 28.65 [expr {$booster_x + 0.4}] 28.95
rect metal1 [expr {$booster_x + 0.1}] 28.65 [expr {$booster_x + 0.4}] 31.15
set vss_x -1.0
set vdd_x -2.0
set amplifier_vdd [expr {$amplifier_y + 10.05}]
set amplifier_vss [expr {$amplifier_y + 11.06}]
rect metal1 [expr {$vss_x - 0.2}] 0.1 0.6 0.4
rect metal1 [expr {$vss_x - 0.2}] [expr {$amplifier_vss - 0.15}] [expr {$amplifier_x + 0.6}] [expr {$amplifier_vss + 0.15}]
rect metal1 [expr {$vdd_x - 0.2}] 28.65 0.6 28.95
rect metal1 [expr {$vdd_x - 0.2}] [expr {$amplifier_vdd - 0.15}] [expr {$amplifier_x + 0.6}] [expr {$amplifier_vdd + 0.15}]
wire metal2 $vss_x 0.25 $vss_x $amplifier_vss 0.6
wire metal2 $vdd_x 28.8 $vdd_x $amplifier_vdd 0.6
foreach x [list $vss_x $vss_x $vdd_x $vdd_x] y [list 0.25 $amplifier_vss 28.8 $amplifier_vdd] { via via1 $x $y }
pin VSS metal2 $vss_x 10.0
pin VDD metal2 $vdd_x 35.0

# the other ports, each on a short stub off its block's pin
stub -2.6 0.15 2.275
pin IREF metal3 -2.6 2.275
foreach net {CODE0 CODE1 CODE2 CODE3} x {11.635 14.435 8.835 5.57} {
    set x [expr {$booster_x + $x}]
    wire metal3 $x -0.6 $x 0.15 0.3
    pin $net metal3 $x -0.6
}
foreach net {OUT VDD_TAIL} y {22.0 6.5} {
    set y [expr {$amplifier_y + $y}]
    stub [expr {$amplifier_x + 61.85}] $east $y
    pin $net metal3 $east $y
}

load column_core
select top cell
puts "column_core: [box values] um"
gds write column_core.gds
quit -noprompt
