# column_core: rows of unit fingers from the kit's generators over channels of metal3 tracks

# sizes: name, type, drain, gate, source, total w, l, fingers
set sizes {
    bias.xref              n nrefsource     IREF           VSS          5     4    5
    bias.xrefc             n IREF           vcasn          nrefsource   20    1    5
    bias.xpgate            n pgatesource    IREF           VSS          2     4    2
    bias.xpgatec           n pgate          vcasn          pgatesource  8     1    2
    bias.xpref             p prefsource     pgate          VDD          16    2    2
    bias.xprefc            p pgate          vcasp          prefsource   8     1    2
    bias.xpout             n poutsource     IREF           VSS          2     4    2
    bias.xpoutc            n vbp            vcasn          poutsource   8     1    2
    bias.xbp               p vbp            vbp            VDD          8     1    2
    bias.xnout             p noutsource     pgate          VDD          16    2    2
    bias.xnoutc            p vbn            vcasp          noutsource   8     1    2
    bias.xbn               n vbn            vbn            VSS          4     1    2
    bias.xcaspi            n vcasp          IREF           VSS          1     4    1
    bias.xcaspd            p vcasp          vcasp          VDD          1.5   3    1
    bias.xcasni            p vcasn          vcasp          VDD          1.5   3    1
    bias.xcasnd            n vcasn          vcasn          VSS          0.6   4    1

    amplifier.xtail        p tail           vbp            VDD_TAIL     10.8  1    3
    amplifier.xinp         p first          INP            tail         24    1    4
    amplifier.xinn         p mirror         INN            tail         24    1    4
    amplifier.xcasm        n mirror         cascode        mirrorsource 8     1    2
    amplifier.xcasf        n first          cascode        firstsource  8     1    2
    amplifier.xmirm        n mirrorsource   mirror         VSS          3     2    1
    amplifier.xmirf        n firstsource    mirror         VSS          3     2    1
    amplifier.xcasp        p cascode        vbp            VDD          4     1    1
    amplifier.xcasd        n cascode        cascode        VSS          0.6   4    1
    amplifier.xobias_sink  n outbias        vbn            VSS          16    1    8
    amplifier.xobias_diode p outbias        outbias        VDD          16    0.5  8
    amplifier.xdrive       n OUT            first          VSS          8     1    2
    amplifier.xload        p OUT            outbias        VDD          132   0.5  66

    booster.xtail          p common         vbp            VDD          60    1    15
    booster.xpairp         p sidep          INP            common       16    0.5  8
    booster.xpairn         p siden          INN            common       16    0.5  8
    booster.xcascp         n sidep          vcasn          sinkp        20    0.5  10
    booster.xcascn         n siden          vcasn          sinkn        20    0.5  10
    booster.xsinkp         n sinkp          booster_reference VSS       39    2    15
    booster.xsinkn         n sinkn          booster_reference VSS       39    2    15
    booster.xreplica_source  p booster_reference vbp       VDD          8     1    2
    booster.xreplica_cascode n booster_reference vcasn     booster_reference_sink 4 0.5 2
    booster.xreplica_sink    n booster_reference_sink booster_reference VSS 8 2 2

    booster.xdiodep1       n sidep          sidep          VSS          0.2   0.13 1
    booster.xdiodep2       n sidep          sidep          VSS          0.2   0.13 1
    booster.xdiodep3       n sidep          sidep          VSS          0.2   0.13 1
    booster.xlegp0_1       n legp0          sidep          VSS          0.2   0.13 1
    booster.xlegp1_1       n legp1          sidep          VSS          0.2   0.13 1
    booster.xlegp1_2       n legp1          sidep          VSS          0.2   0.13 1
    booster.xlegp2_1       n legp2          sidep          VSS          0.2   0.13 1
    booster.xlegp2_2       n legp2          sidep          VSS          0.2   0.13 1
    booster.xlegp2_3       n legp2          sidep          VSS          0.2   0.13 1
    booster.xlegp2_4       n legp2          sidep          VSS          0.2   0.13 1
    booster.xlegp3_1       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_2       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_3       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_4       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_5       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_6       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_7       n legp3          sidep          VSS          0.2   0.13 1
    booster.xlegp3_8       n legp3          sidep          VSS          0.2   0.13 1
    booster.xswitchp0      n booster_mirror CODE0          legp0        0.2   0.13 1
    booster.xswitchp1      n booster_mirror CODE1          legp1        0.4   0.13 2
    booster.xswitchp2      n booster_mirror CODE2          legp2        0.8   0.13 4
    booster.xswitchp3      n booster_mirror CODE3          legp3        1.6   0.13 8

    booster.xdioden1       n siden          siden          VSS          0.2   0.13 1
    booster.xdioden2       n siden          siden          VSS          0.2   0.13 1
    booster.xdioden3       n siden          siden          VSS          0.2   0.13 1
    booster.xlegn0_1       n legn0          siden          VSS          0.2   0.13 1
    booster.xlegn1_1       n legn1          siden          VSS          0.2   0.13 1
    booster.xlegn1_2       n legn1          siden          VSS          0.2   0.13 1
    booster.xlegn2_1       n legn2          siden          VSS          0.2   0.13 1
    booster.xlegn2_2       n legn2          siden          VSS          0.2   0.13 1
    booster.xlegn2_3       n legn2          siden          VSS          0.2   0.13 1
    booster.xlegn2_4       n legn2          siden          VSS          0.2   0.13 1
    booster.xlegn3_1       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_2       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_3       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_4       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_5       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_6       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_7       n legn3          siden          VSS          0.2   0.13 1
    booster.xlegn3_8       n legn3          siden          VSS          0.2   0.13 1
    booster.xswitchn0      n booster_mirror CODE0          legn0        0.2   0.13 1
    booster.xswitchn1      n booster_mirror CODE1          legn1        0.4   0.13 2
    booster.xswitchn2      n booster_mirror CODE2          legn2        0.8   0.13 4
    booster.xswitchn3      n booster_mirror CODE3          legn3        1.6   0.13 8

    booster.xmirror        p booster_mirror booster_mirror VDD          6     0.25 3
    booster.xcopy          p tail           booster_mirror VDD_BOOST    1.6   0.25 2
    booster.xstanding      n booster_mirror vbn            VSS          0.4   4    1
}

# series stacks and their depth: each booster_unit instance one strip, its inner nodes its own
set stacks {
    booster.xdiodep1 4  booster.xdiodep2 4  booster.xdiodep3 4
    booster.xlegp0_1 4
    booster.xlegp1_1 4  booster.xlegp1_2 4
    booster.xlegp2_1 4  booster.xlegp2_2 4  booster.xlegp2_3 4  booster.xlegp2_4 4
    booster.xlegp3_1 4  booster.xlegp3_2 4  booster.xlegp3_3 4  booster.xlegp3_4 4
    booster.xlegp3_5 4  booster.xlegp3_6 4  booster.xlegp3_7 4  booster.xlegp3_8 4
    booster.xdioden1 4  booster.xdioden2 4  booster.xdioden3 4
    booster.xlegn0_1 4
    booster.xlegn1_1 4  booster.xlegn1_2 4
    booster.xlegn2_1 4  booster.xlegn2_2 4  booster.xlegn2_3 4  booster.xlegn2_4 4
    booster.xlegn3_1 4  booster.xlegn3_2 4  booster.xlegn3_3 4  booster.xlegn3_4 4
    booster.xlegn3_5 4  booster.xlegn3_6 4  booster.xlegn3_7 4  booster.xlegn3_8 4
}

# Rz from first to zero, Cc from zero (top plate) to OUT
set rz_width 0.5
set rz_length 36
set cc_side 14

set ports {IREF INP INN OUT CODE0 CODE1 CODE2 CODE3 VDD_TAIL VDD_BOOST VDD VSS}

# The booster turns on only as fast as these nodes move, and they move apart: their tracks lie
# nearest the rows in this order, each shielded from the next by a rail, and their links keep a
# free column on either side.
set near {sidep VSS siden VDD booster_mirror}

# wiring grid
set pitch 0.45
set wire 0.2
set gap 0.3
set group_gap 1.5
set well_gap 3.0
set corridor_width 10.0

proc device {type args} {
    set parameters [sg13g2::${type}_check [magic::gencell_defaults $type sg13g2 $args]]
    return [magic::gencell_makecell sg13g2::$type {*}$parameters]
}

# Shapes and cells wait in a list until the rows above are placed, then go in shifted by dy.
proc rect {layer x1 y1 x2 y2} {
    lappend ::drawing [list $layer $x1 $y1 $x2 $y2]
}

proc place {cell x y {orientation 0}} {
    lappend ::drawing [list $cell $x $y $orientation]
}

proc draw {dy} {
    foreach item $::drawing {
        if {[llength $item] == 5} {
            lassign $item layer x1 y1 x2 y2
            box values [expr {min($x1, $x2)}] [expr {min($y1, $y2) + $dy}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2) + $dy}]
            paint $layer
        } else {
            lassign $item cell x y orientation
            box 0 0 0 0
            getcell $cell $orientation child 0 0 parent $x [expr {$y + $dy}]
        }
    }
    set ::drawing {}
}

proc via {cut bottom top x y} {
    rect $bottom [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $top [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Tcl divides integers as integers: 21 over 15 fingers would give 1 um.
foreach {name type drain gate source w l fingers} $sizes {
    set device($name) [list $type $drain $gate $source [expr {double($w) / $fingers}] $l $fingers]
}

# one generated cell a finger size and depth: cell, box, gate point, then every contact from the left
proc finger_cell {type w l depth} {
    global finger_cells
    set key "$type $w $l $depth"
    if {![info exists finger_cells($key)]} {
        # Below 0.3 um the generator's gate head crowds the source and drain metal, so it moves out.
        set head [expr {$w < 0.3 ? 0.4 : 0.22}]
        set cell [device sg13_lv_${type}mos w $w l $l nf $depth m 1 topc 1 botc 0 conn_gates [expr {$depth > 1}] \
            gate_to_polycont $head]
        load $cell
        select top cell
        set entry [list $cell [box values]]
        set pins {G D S}
        if {$depth > 1} {
            set pins G
            for {set k 0} {$k < $depth} {incr k} { lappend pins [expr {$k % 2 ? "S$k" : "D$k"}] }
        }
        foreach pin $pins {
            findlabel $pin
            lappend entry [lrange [box values] 0 1]
        }

        # The generator labels every contact of a stack but the last, one pitch on.
        if {$depth > 1} {
            lassign [lrange $entry end-1 end] before last
            lappend entry [list [expr {2 * [lindex $last 0] - [lindex $before 0]}] [lindex $last 1]]
        }
        set finger_cells($key) $entry
        load column_core
    }
    return $finger_cells($key)
}

# finger orders
proc fingers {name} {
    global device
    return [lrepeat [lindex $device($name) 6] $name]
}

# two finger lists merged as AB BA AB
proc alternate {first second} {
    set order {}
    for {set i 0} {$i < max([llength $first], [llength $second])} {incr i} {
        set two [list [lindex $first $i] [lindex $second $i]]
        if {$i % 2} { set two [lreverse $two] }
        lappend order {*}[lsearch -all -inline -not -exact $two {}]
    }
    return $order
}

proc pair {first second} {
    return [alternate [fingers $first] [fingers $second]]
}

# each device's fingers evenly over the group, so that the centroids coincide; a name pattern
# such as booster.xlegp3_* takes the units it matches as one device
proc spread {args} {
    global device
    set members [lmap pattern $args {
        concat {*}[lmap name [lsort -dictionary [array names device $pattern]] { fingers $name }]
    }]
    set total [llength [concat {*}$members]]
    set slots {}
    foreach names $members {
        set count [llength $names]
        foreach name $names j [lsearch -all $names *] {
            lappend slots [list [expr {($j + 0.5) * $total / $count - $count * 1e-6}] $name]
        }
    }
    return [lmap slot [lsort -real -index 0 $slots] { lindex $slot 1 }]
}

# both banks spread alike and alternated, so that they share one centroid
proc banks {first second} {
    return [alternate [spread {*}$first] [spread {*}$second]]
}

proc depth {name} {
    global stacks
    return [expr {[dict exists $stacks $name] ? [dict get $stacks $name] : 1}]
}

proc dummies {order} {
    return [list "dummy [lindex $order 0]" {*}$order "dummy [lindex $order end]"]
}

# rows from the top, groups from the left
set bank_p {booster.xdiodep* booster.xlegp0_* booster.xlegp1_* booster.xlegp2_* booster.xlegp3_*}
set bank_n {booster.xdioden* booster.xlegn0_* booster.xlegn1_* booster.xlegn2_* booster.xlegn3_*}
set switches_p {booster.xswitchp0 booster.xswitchp1 booster.xswitchp2 booster.xswitchp3}
set switches_n {booster.xswitchn0 booster.xswitchn1 booster.xswitchn2 booster.xswitchn3}
set rows [list \
    [list \
        [dummies [spread amplifier.xobias_diode amplifier.xload]]] \
    [list \
        [dummies [spread bias.xbp amplifier.xtail amplifier.xcasp]] \
        [dummies [pair amplifier.xinp amplifier.xinn]] \
        [dummies [concat [pair amplifier.xcasm amplifier.xcasf] [pair amplifier.xmirm amplifier.xmirf]]] \
        [dummies [concat [fingers amplifier.xcasd] [fingers amplifier.xdrive] [fingers amplifier.xobias_sink]]] \
        corridor \
        resistor] \
    [list \
        [dummies [concat [fingers booster.xtail] [fingers booster.xreplica_source]]] \
        [dummies [pair booster.xmirror booster.xcopy]] \
        [dummies [pair booster.xpairp booster.xpairn]] \
        corridor \
        [dummies [concat [pair booster.xcascp booster.xcascn] [fingers booster.xreplica_cascode] \
            [pair booster.xsinkp booster.xsinkn] [fingers booster.xreplica_sink]]] \
        [fingers booster.xstanding] \
        [dummies [banks $switches_p $switches_n]]] \
    [list \
        [dummies [spread {*}$bank_p]] \
        corridor \
        [dummies [spread {*}$bank_n]]] \
    [list \
        [dummies [spread bias.xref bias.xpgate bias.xpout bias.xcaspi]] \
        [dummies [spread bias.xrefc bias.xpgatec bias.xpoutc]] \
        corridor \
        [dummies [concat [fingers bias.xbn] [fingers bias.xcasnd]]] \
        [dummies [pair bias.xpref bias.xnout]] \
        [dummies [pair bias.xprefc bias.xnoutc]] \
        [dummies [pair bias.xcaspd bias.xcasni]]]]
set capacitor_row 1

cellname create column_core
set resistor [device rppd w $rz_width l $rz_length bar 0 guard 0]
set capacitor [device cap_cmim w $cc_side l $cc_side]
set stack [device via metalbot metal4 metaltop metal6]
load column_core
set drawing {}

# rows, each planned with its bottom at 0: fingers, taps, gate heads and the terminals for its tracks.
# The first pass finds where the corridor for the middle links must start, the second places around it.
set corridor 0
foreach pass {first second} {
    set drawing {}
    set row_drawings {}
    set row_terminals {}
    set row_heights {}
    set row_ends {}
    set reach {}
    foreach row $rows {
        set height 0
        foreach group $row {
            if {$group in {resistor corridor}} continue
            foreach token $group {
                set name [lindex $token end]
                lassign $device($name) type drain gate source w l
                lassign [lindex [finger_cell $type $w $l [depth $name]] 1] x1 y1 x2 y2
                set height [expr {max($height, $y2 - $y1 + 0.6)}]
            }
        }
        set tap_y [expr {$height + 0.6}]
        set terminals {}
        set x 0
        set previous ""

        foreach group $row {
            if {$group eq "corridor"} {
                lappend reach $x
                set x [expr {max($x, $corridor) + $corridor_width}]
                set previous ""
                continue
            }
            if {$group eq "resistor"} {
                # Rz lies flat at the end of the row
                set half [expr {$rz_length / 2.0 + 0.43}]
                set x [expr {$x + $well_gap - $group_gap + $half}]
                place $resistor $x 0.5 90
                foreach end {-1 1} net {first zero} {
                    set head [expr {$x + $end * ($half - 0.15)}]
                    rect metal2 [expr {$head - 0.15}] 0 [expr {$head + 0.15}] 1.0
                    lappend terminals [list $net $head 0.5 metal2]
                }
                set x [expr {$x + $half + $group_gap}]
                continue
            }

            set well [lindex $device([lindex $group 0 end]) 0]
            if {$previous ne "" && $previous ne $well} { set x [expr {$x + $well_gap - $group_gap}] }
            set previous $well
            set left $x
            set rail [expr {$well eq "p" ? "VDD" : "VSS"}]
            foreach token $group {
                set name [lindex $token end]
                lassign $device($name) type drain gate source w l fingers
                set nets [list $drain]
                for {set k 1} {$k < [depth $name]} {incr k} { lappend nets ${name}_$k }
                lappend nets $source
                if {[lindex $token 0] eq "dummy"} {
                    set gate $rail
                    set nets [lrepeat [llength $nets] $rail]
                }
                lassign [finger_cell $type $w $l [depth $name]] cell box_values g
                set contacts [lrange [finger_cell $type $w $l [depth $name]] 3 end]
                lassign $box_values x1 y1 x2 y2
                set ox [expr {$x - $x1}]
                set oy [expr {-$y1}]
                place $cell $ox $oy

                if {[lindex $token 0] eq "dummy" && [llength $contacts] > 2} {
                    # a dummy stack's contacts joined on Metal2, with one drop
                    lassign [lindex $contacts 0] first_x first_y
                    lassign [lindex $contacts end] last_x
                    rect metal2 [expr {$ox + $first_x - 0.1}] [expr {$oy + $first_y - 0.1}] \
                        [expr {$ox + $last_x + 0.1}] [expr {$oy + $first_y + 0.1}]
                }
                foreach net $nets contact $contacts index [lsearch -all $nets *] {
                    set px [expr {$ox + [lindex $contact 0]}]
                    set py [expr {$oy + [lindex $contact 1]}]
                    if {$w < 0.5} {
                        # contact metal of a finger under 0.5 um is under Metal1's minimum area
                        rect metal1 [expr {$px - 0.15}] [expr {$py - 0.35}] [expr {$px + 0.15}] [expr {$py + 0.1}]
                    }
                    if {[lindex $token 0] eq "dummy" && [llength $contacts] > 2 && $index > 0} continue
                    if {$fingers == 1 && $index > 0 && $index < [llength $nets] - 1} {
                        # inner node of a lone stack: no other contact to reach, Metal2 grown to its minimum area
                        rect metal2 [expr {$px - 0.1}] [expr {$py - 0.6}] [expr {$px + 0.1}] [expr {$py + 0.15}]
                    } else {
                        lappend terminals [list $net $px $py metal2]
                    }
                }

                # gate head up to metal4, metal2 and metal3 grown to their minimum area
                set gx [expr {$ox + [lindex $g 0]}]
                set gy [expr {$oy + [lindex $g 1]}]
                rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.65}]
                rect metal3 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.35}]
                rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
                via via3 metal3 metal4 $gx $gy
                lappend terminals [list $gate $gx $gy metal4]
                set x [expr {$x + $x2 - $x1 + $gap}]
            }
            set right [expr {$x - $gap}]

            # tap strip over the group, fed from its left end
            if {$well eq "p"} {
                rect nwell [expr {$left - 1.8}] 0 [expr {$right + 0.6}] [expr {$tap_y + 0.7}]
                lassign {nsc nsd} contact implant
            } else {
                lassign {psc psd} contact implant
            }
            rect $implant [expr {$left - 1.27}] [expr {$tap_y - 0.07}] [expr {$right + 0.07}] [expr {$tap_y + 0.37}]
            rect $contact [expr {$left - 1.2}] $tap_y $right [expr {$tap_y + 0.3}]
            rect metal1 [expr {$left - 1.25}] $tap_y [expr {$right + 0.05}] [expr {$tap_y + 0.3}]
            via via1 metal1 metal2 [expr {$left - 0.9}] [expr {$tap_y + 0.15}]
            lappend terminals [list $rail [expr {$left - 0.9}] [expr {$tap_y + 0.15}] metal2]
            set x [expr {$x + $group_gap}]
        }

        lappend row_drawings $drawing
        set drawing {}
        lappend row_terminals $terminals
        lappend row_heights [expr {$tap_y + 1.3}]
        lappend row_ends [expr {$x - $group_gap}]
    }
    set corridor [tcl::mathfunc::max {*}$reach]
}

# Cc in the corner beyond the rows above its own, its plates dropped to that row's tracks
set plate [expr {$cc_side / 2.0 + 0.6}]
set cx [expr {[tcl::mathfunc::max {*}[lrange $row_ends 0 $capacitor_row]] + 2.0 + $plate}]
set cy [expr {-1.0 - $plate}]
place $capacitor $cx $cy
set tab_x [expr {$cx + $plate - 1.0}]
set tab_y [expr {$cy - $plate - 1.0}]
rect metal5 [expr {$tab_x - 0.15}] $tab_y [expr {$tab_x + 0.15}] [expr {$cy - $plate + 0.3}]
via via4 metal4 metal5 $tab_x [expr {$tab_y + 0.15}]
set stack_x [expr {$cx - $plate + 2.0}]
set stack_y [expr {$cy - $plate - 2.3}]
place $stack $stack_x $stack_y
rect metal6 [expr {$stack_x - 0.82}] $stack_y [expr {$stack_x + 1.18}] [expr {$cy - $plate + 2.0}]
draw 0
set capacitor_terminals [list [list OUT $tab_x [expr {$tab_y + 0.15}] metal4] [list zero $stack_x $stack_y metal4]]

# links between rows, one metal4 column a net: beyond either end of the rows, or in the corridor
# where every row that the link passes has one
set rows_of {}
set xs_of {}
foreach terminals $row_terminals number [lsearch -all $row_terminals *] {
    foreach terminal $terminals {
        lassign $terminal net x
        dict lappend xs_of $net $x
        if {![dict exists $rows_of $net] || [lindex [dict get $rows_of $net] end] != $number} {
            dict lappend rows_of $net $number
        }
    }
}
set link_x(left) -3.5
set link_x(middle) [expr {$corridor + 0.5}]
set link_x(right) [expr {max([tcl::mathfunc::max {*}$row_ends], $cx + $plate) + 2.0}]
set step(left) -$pitch
set step(middle) $pitch
set step(right) $pitch
set links {}
dict for {net numbers} $rows_of {
    if {[llength $numbers] < 2} continue
    set xs [dict get $xs_of $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set sides {left right}
    set crossed [lrange $rows [lindex $numbers 0] [lindex $numbers end]]
    if {[llength [lsearch -all $crossed *corridor*]] == [llength $crossed] &&
            $link_x(middle) < $corridor + $corridor_width - 1.0} {
        lappend sides middle
    }
    set side [lindex [lsort -real -index 1 [lmap side $sides { list $side [expr {abs($mean - $link_x($side))}] }]] 0 0]
    set spacing [expr {$net in $near && $net ni $ports ? 2 : 1}]
    set link_x($side) [expr {$link_x($side) + ($spacing - 1) * $step($side)}]
    dict set links $net $link_x($side)
    set link_x($side) [expr {$link_x($side) + $spacing * $step($side)}]
}
lset row_terminals $capacitor_row [concat [lindex $row_terminals $capacitor_row] $capacitor_terminals]

# tracks: spans packed from the left edge, nets that do not overlap sharing a track
set labelled {}
set top 0
foreach terminals $row_terminals height $row_heights row_drawing $row_drawings number [lsearch -all $row_terminals *] {
    set spans {}
    set counts {}
    foreach terminal $terminals {
        dict lappend spans [lindex $terminal 0] [lindex $terminal 1]
        dict incr counts [lindex $terminal 0]
    }
    set intervals {}
    dict for {net xs} $spans {
        if {[dict exists $links $net]} { lappend xs [dict get $links $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        if {$net in $ports && $net ni $labelled} {
            set x1 [expr {$x1 - 1.0}]
            lappend labelled $net
            dict set label_at $net [list $number [expr {$x1 + 0.5}]]
        }
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 1.0)}]
        lappend intervals [list $net $x1 $x2]
    }
    set ends {}
    set members {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.5 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 ; lappend members {} } else { lset ends $track $x2 }
        lset members $track [concat [lindex $members $track] [list $interval]]
    }

    # the booster's slow nodes nearest the row, then the busiest tracks, to keep the drops short
    set load {}
    foreach track_members $members {
        set sum 0
        foreach interval $track_members {
            set net [lindex $interval 0]
            set rank [lsearch -exact $near $net]
            incr sum [expr {[dict get $counts $net] + ($rank < 0 ? 0 : 10000 * ([llength $near] - $rank))}]
        }
        lappend load $sum
    }
    set bottom [expr {$top - $height}]
    set place 0
    foreach track [lsort -integer -decreasing -indices $load] {
        set y [expr {$bottom - 1.0 - $place * $pitch}]
        foreach interval [lindex $members $track] {
            lassign $interval net x1 x2
            dict set track_y($number) $net $y
            rect metal3 $x1 [expr {$y - $wire / 2}] $x2 [expr {$y + $wire / 2}]
            if {[dict exists $links $net]} {
                set lx [dict get $links $net]
                rect via3 [expr {$lx - 0.1}] [expr {$y - 0.1}] [expr {$lx + 0.1}] [expr {$y + 0.1}]
            }
        }
        incr place
    }
    draw 0

    # the row itself, then a drop from every terminal to its track
    set drawing $row_drawing
    draw $bottom
    foreach terminal $terminals {
        lassign $terminal net tx ty layer
        if {$terminal ni $capacitor_terminals} { set ty [expr {$ty + $bottom}] }
        set y [dict get $track_y($number) $net]
        set end [expr {$ty > $y ? $y - 0.15 : $y + 0.15}]
        rect $layer [expr {$tx - $wire / 2}] $end [expr {$tx + $wire / 2}] $ty
        rect [expr {$layer eq "metal2" ? "via2" : "via3"}] [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
    }
    draw 0
    set top [expr {$bottom - 1.0 - ($place - 1) * $pitch - 1.5}]
}

# link columns
dict for {net lx} $links {
    set ys [lmap number [dict get $rows_of $net] { dict get $track_y($number) $net }]
    rect metal4 [expr {$lx - $wire / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$lx + $wire / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}
draw 0

# port labels on the tracks
dict for {net spot} $label_at {
    lassign $spot number lx
    set y [dict get $track_y($number) $net]
    box values $lx $y $lx $y
    label $net c metal3
    port make
}

# Magic writes no EXTBlock for rppd: mark the resistor's poly, grown by 0.18 um, by hand.
set across [expr {$rz_width / 2.0 + 0.18}]
set along [expr {$rz_length / 2.0 + 0.43 + 0.18}]
load $resistor
property MASKHINTS_EXTBLOCK "-$across -$along $across $along"

load column_core
select top cell
puts "column_core: [box values] um"
gds write column_core.gds
quit -noprompt
