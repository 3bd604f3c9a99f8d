# mux_core on IHP SG13G2, drawn by Magic from the project root

set kit $env(PDK_ROOT)/ihp-sg13g2
set out build/layout

# The kit's npn13G2 cell and the Nx=4 one from its PCell are read as they are, because
# Magic's own npn generator writes GDS that the kit's DRC deck refuses.
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/npn13G2_nx4.gds

load mux_core -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc generate {device parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::$device template {*}$parameters
    set cell [instance list celldef template]
    select cell template
    delete
    return $cell
}

# devices
set unit npn13G2
set quad npn13G2_nx4
set segment [generate rppd {w 6 l 92.1 m 1 nx 1 guard 0 bar 0}]   ;# 4 kohm, four in parallel make R_E
set split [generate rppd {w 2 l 25 m 1 nx 1 guard 0 bar 0}]       ;# 3.3 kohm, half of R_C
# Magic's w is a finger's width: two 4 um fingers are the schematic's 8 um, ng=2 pmos.
# Via coverage of 80 % on source and drain leaves room for the gate's Metal2 (M2.b).
set pmos [generate sg13_hv_pmos {w 4 l 1 nf 2 m 1 guard 1 conn_gates 1 viasrc 80 viadrn 80 viagate 100}]

# npn rows, bottom to top
# Each row holds one group, 24 units or 6 quads, so every row has 24 emitters and rails of one length.
# The base and collector rails of a row couple, and a dummy row must cancel exactly what a pair row adds,
# so the dummies take as many rows as the pairs. The order is mirrored about the middle, which puts
# every group's centroid on the array's centre, and the dummy rows lie between the pair rows.
set half {QAP QBP QAN QBN DAP DBP DAN DBN QAN QBN QAP QBP DAN DBN DAP DBP}
set rows [concat [lreverse $half] $half]
set pitch_x 6.7
set pitch_y 7.11
set width [expr {24 * $pitch_x}]
set top [expr {[llength $rows] * $pitch_y}]
set rail_start 2.425
set rail_end [expr {$width - 1.8}]

# group: base, collector, emitter
array set group {
    QAP {AP FN EAP}  QAN {AN FP EAN}  QBP {BP FN EBP}  QBN {BN FP EBN}
    DAP {AP FP XA}   DAN {AN FN XA}   DBP {BP FP XB}   DBN {BN FN XB}
}

# trunks on metal3, left for collectors and bases, right for emitters
# VSS trunks keep the collector trunks and the two pairs' base trunks apart.
set left {FP FN VSS AP AN VSS BP BN}
set right {FP EAP VSS EAN FN FP EBP VSS EBN FN VSS XA XB}
set i 0
foreach net $left {
    set x [expr {-2.5 - 2 * $i}]
    if {$net eq "VSS"} {
        lappend shield_trunks $x
    } else {
        set trunk($net) $x
    }
    incr i
}

# Each unit couples its emitter to its own collector bar, which a dummy with its shared emitter
# cannot cancel when a deselected pair's emitters move apart. A copy of the other fold node runs
# 0.3 um beside each emitter trunk to balance it, and VSS trunks keep the emitter trunks apart.
set x [expr {$width + 1.5}]
foreach net $right gap {0.3 0.3 0.3 0.3 1.0 0.3 0.3 0.3 0.3 0.3 1.0 1.0 1.0} {
    switch $net {
        FP - FN { lappend balance($net) $x }
        VSS { lappend emitter_shields $x }
        default { set trunk($net) $x }
    }
    set x [expr {$x + 1 + $gap}]
}
set left_edge [expr {$trunk(BN) - 0.5}]
set right_edge [expr {$trunk(XB) + 1.5}]
set balance_length 123.0   ;# about 18 fF to its emitter trunk, what the units couple inside their cells

set k 0
foreach name $rows {
    lassign $group($name) base collector emitter
    set y [expr {3.33 + $k * $pitch_y}]
    set taps {}
    if {[string index $name 0] eq "Q"} {
        for {set c 0} {$c < 24} {incr c} {
            set x [expr {3.35 + $c * $pitch_x}]
            place $unit $x $y
            lappend taps $x
        }
    } else {
        for {set c 0} {$c < 6} {incr c} {
            set x [expr {$width / 2 - 2.775 + ($c - 2.5) * 4 * $pitch_x}]
            place $quad $x $y
            foreach j {0 1 2 3} {
                lappend taps [expr {$x + $j * 1.85}]
            }
        }
    }

    # Collector and base rails on metal1 sit a micron off the device bars, and the emitter rail on
    # metal2 is narrow between the devices, because the emitters of a deselected pair move apart
    # with its inputs and couple through the rails into the fold nodes.
    rect m1 $left_edge [expr {$y + 2.0}] $rail_end [expr {$y + 2.44}]
    rect m1 $left_edge [expr {$y - 2.46}] $rail_end [expr {$y - 2.02}]
    rect m2 $rail_start [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
    foreach x $taps {
        rect m1 [expr {$x - 0.5}] [expr {$y + 1.02}] [expr {$x + 0.5}] [expr {$y + 2.0}]
        rect m1 [expr {$x - 0.5}] [expr {$y - 2.02}] [expr {$x + 0.5}] [expr {$y - 1.02}]
    }

    foreach {net y1 y2} [list $collector 2.0 2.44 $base -2.46 -2.02] {
        set x $trunk($net)
        rect via1 [expr {$x + 0.1}] [expr {$y + $y1}] [expr {$x + 0.9}] [expr {$y + $y2}]
        rect via2 [expr {$x + 0.1}] [expr {$y + $y1}] [expr {$x + 0.9}] [expr {$y + $y2}]
    }
    set x $trunk($emitter)
    rect via2 [expr {$x + 0.1}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]

    # VSS shield between this row's rails and the next row's, on metal1 and metal2
    set shield [expr {$y + 3.195}]
    rect m1 $left_edge $shield $rail_end [expr {$shield + 0.7}]
    rect m2 $left_edge $shield $right_edge [expr {$shield + 0.7}]
    foreach x $shield_trunks {
        rect via1 [expr {$x + 0.1}] $shield [expr {$x + 0.9}] [expr {$shield + 0.7}]
        rect via2 [expr {$x + 0.1}] $shield [expr {$x + 0.9}] [expr {$shield + 0.7}]
    }
    incr k
}

# substrate tap along the bottom of the array
rect ptap $left_edge -1.6 $right_edge -0.8
rect ptapc [expr {$left_edge + 0.1}] -1.5 [expr {$right_edge - 0.1}] -0.9
pin VSS m1 $left_edge -1.6 $right_edge -0.8
foreach x $shield_trunks {
    rect m3 $x -1.6 [expr {$x + 1}] [expr {$top + 0.7}]
    rect via1 [expr {$x + 0.1}] -1.5 [expr {$x + 0.9}] -0.9
    rect via2 [expr {$x + 0.1}] -1.5 [expr {$x + 0.9}] -0.9
}

# R_E: 16 segments interdigitated, one dummy at each end
# The order is mirrored about the middle, so each side's four segments share one centroid.
set order {AP AN BP BN AN AP BN BP}
set segments [concat DUMMY $order [lreverse $order] DUMMY]
set bus(EAP) -3.0
set bus(EAN) -5.0
set bus(EBP) -7.0
set bus(EBN) -9.0
set bus(TA) -107.0
set bus(TB) -109.0
set centre_y -58.475
set head 46.105
set start [expr {($width - 17 * 7.0 - 6) / 2 + 3}]

set i 0
foreach side $segments {
    set x [expr {$start + $i * 7.0}]
    place $segment $x $centre_y
    set top_head [expr {$centre_y + $head}]
    set bottom_head [expr {$centre_y - $head}]
    if {$side eq "DUMMY"} {
        # shorted to VSS: a metal2 strap from both heads up to the substrate tap
        set strap [expr {$i == 0 ? $x - 5.0 : $x + 4.0}]
        rect m2 $strap [expr {$bottom_head - 0.37}] [expr {$strap + 1.0}] -0.8
        rect m2 [expr {min($strap, $x - 2.93)}] $top_head [expr {max($strap + 1.0, $x + 2.93)}] [expr {$top_head + 0.37}]
        rect m2 [expr {min($strap, $x - 2.93)}] [expr {$bottom_head - 0.37}] [expr {max($strap + 1.0, $x + 2.93)}] $bottom_head
        rect via1 [expr {$strap + 0.1}] -1.5 [expr {$strap + 0.9}] -0.9
    } else {
        set emitter E$side
        set tail T[string index $side 0]
        rect m2 [expr {$x - 1}] $top_head [expr {$x + 1}] [expr {$bus($emitter) + 0.5}]
        rect via2 [expr {$x - 0.8}] [expr {$bus($emitter) - 0.4}] [expr {$x + 0.8}] [expr {$bus($emitter) + 0.4}]
        rect m2 [expr {$x - 1}] [expr {$bus($tail) - 0.5}] [expr {$x + 1}] $bottom_head
        rect via2 [expr {$x - 0.8}] [expr {$bus($tail) - 0.4}] [expr {$x + 0.8}] [expr {$bus($tail) + 0.4}]
        lappend reach($emitter) $x
        lappend reach($tail) $x
    }
    incr i
}

# emitter buses run right into their trunks, tail buses are ports
foreach net {EAP EAN EBP EBN} {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 1}]
    rect m3 $x1 [expr {$bus($net) - 0.5}] [expr {$trunk($net) + 1}] [expr {$bus($net) + 0.5}]
}

# VSS shields between the emitter buses and between the pairs' emitter trunks, tied to the left
# dummy's strap and to the substrate tap, so a deselected pair's emitters do not reach the other pair's
set strap [expr {$start - 5.0}]
foreach y {-4.0 -6.0 -8.0} next {EAN EBP EBN} {
    rect m3 $strap [expr {$y - 0.2}] [expr {$trunk($next) - 0.3}] [expr {$y + 0.2}]
    rect via2 $strap [expr {$y - 0.2}] [expr {$strap + 1}] [expr {$y + 0.2}]
}
foreach x $emitter_shields {
    rect m3 $x -1.6 [expr {$x + 1}] $top
    rect via1 [expr {$x + 0.1}] -1.5 [expr {$x + 0.9}] -0.9
    rect via2 [expr {$x + 0.1}] -1.5 [expr {$x + 0.9}] -0.9
}
foreach net {TA TB} {
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 1}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 1}]
    pin $net m3 $x1 [expr {$bus($net) - 0.5}] $x2 [expr {$bus($net) + 0.5}]
}

# trunks
foreach net [array names trunk] {
    if {$net in $left} {
        pin $net m3 $trunk($net) 0 [expr {$trunk($net) + 1}] $top
    }
}
foreach net {EAP EAN EBP EBN XA XB} {
    set bottom [expr {[info exists bus($net)] ? $bus($net) - 0.5 : 0}]
    rect m3 $trunk($net) $bottom [expr {$trunk($net) + 1}] $top
}

# fold node copies, fed over the top of the array on metal4
foreach net {FP FN} line [list [expr {$top + 2}] [expr {$top + 4}]] {
    rect m3 $trunk($net) $top [expr {$trunk($net) + 1}] [expr {$line + 0.5}]
    rect m4 $trunk($net) [expr {$line - 0.5}] [expr {[lindex $balance($net) end] + 1}] [expr {$line + 0.5}]
    foreach x [concat $trunk($net) $balance($net)] {
        rect via3 [expr {$x + 0.1}] [expr {$line - 0.4}] [expr {$x + 0.9}] [expr {$line + 0.4}]
    }
    foreach x $balance($net) {
        rect m3 $x [expr {$top - $balance_length}] [expr {$x + 1}] [expr {$line + 0.5}]
    }
}

# compensation pmos pair and split R_C beside the emitter trunks
set comp_x [expr {$right_edge + 10}]
set supply_x [expr {$comp_x + 14}]

proc compensation {pair x y} {
    global pmos split trunk
    set plus E${pair}P
    set minus E${pair}N
    set line($plus) [expr {$y + 6}]
    set line($minus) [expr {$y + 8}]
    set rc_y [expr {$y - 17.8}]

    foreach net [list $plus $minus] {
        rect m4 $trunk($net) [expr {$line($net) - 0.5}] [expr {$x + 9.2}] [expr {$line($net) + 0.5}]
        rect via3 [expr {$trunk($net) + 0.1}] [expr {$line($net) - 0.4}] [expr {$trunk($net) + 0.9}] [expr {$line($net) + 0.4}]
    }

    # drain on its own emitter, gate on the other
    foreach dx [list $x [expr {$x + 8}]] drain [list $plus $minus] gate [list $minus $plus] {
        place $pmos $dx $y
        rect via2 [expr {$dx - 1.58}] [expr {$y + 0.6}] [expr {$dx - 1.18}] [expr {$y + 1.2}]
        rect via2 [expr {$dx + 1.18}] [expr {$y + 0.6}] [expr {$dx + 1.58}] [expr {$y + 1.2}]
        rect m3 [expr {$dx - 1.58}] [expr {$y + 0.6}] [expr {$dx + 1.58}] [expr {$y + 1.2}]
        rect m3 [expr {$dx - 1.1}] [expr {$y + 0.6}] [expr {$dx - 0.5}] [expr {$line($drain) + 0.5}]
        rect via3 [expr {$dx - 1.1}] [expr {$line($drain) - 0.4}] [expr {$dx - 0.5}] [expr {$line($drain) + 0.4}]

        rect m2 [expr {$dx + 0.3}] [expr {$y + 2.075}] [expr {$dx + 1.08}] [expr {$y + 4.3}]
        rect via2 [expr {$dx + 0.3}] [expr {$y + 3.7}] [expr {$dx + 1.08}] [expr {$y + 4.3}]
        rect m3 [expr {$dx + 0.3}] [expr {$y + 3.7}] [expr {$dx + 1.1}] [expr {$line($gate) + 0.5}]
        rect via3 [expr {$dx + 0.3}] [expr {$line($gate) - 0.4}] [expr {$dx + 1.1}] [expr {$line($gate) + 0.4}]

        # source down to the top of its half of R_C
        place $split $dx $rc_y
        rect via2 [expr {$dx - 0.2}] [expr {$y - 1.2}] [expr {$dx + 0.2}] [expr {$y - 0.6}]
        rect m3 [expr {$dx - 0.3}] [expr {$rc_y + 12.555}] [expr {$dx + 0.3}] [expr {$y - 0.6}]
        rect via2 [expr {$dx - 0.3}] [expr {$rc_y + 12.555}] [expr {$dx + 0.3}] [expr {$rc_y + 12.925}]
    }

    # n-well guard rings to AVDD, R_C centre tap as the port
    rect m1 [expr {$x + 1.81}] [expr {$y - 0.3}] [expr {$x + 6.19}] [expr {$y + 0.3}]
    rect m1 [expr {$x + 9.81}] [expr {$y - 0.3}] [expr {$x + 14.5}] [expr {$y + 0.3}]
    rect via1 [expr {$x + 13.6}] [expr {$y - 0.3}] [expr {$x + 14.4}] [expr {$y + 0.3}]
    rect via2 [expr {$x + 13.6}] [expr {$y - 0.3}] [expr {$x + 14.4}] [expr {$y + 0.3}]
    pin S$pair m2 [expr {$x - 0.93}] [expr {$rc_y - 13.9}] [expr {$x + 8.93}] [expr {$rc_y - 12.555}]
}

set comp_a_y [expr {$top - 30}]
set comp_b_y 40
compensation A $comp_x $comp_a_y
compensation B $comp_x $comp_b_y
pin AVDD m3 [expr {$supply_x - 0.5}] [expr {$comp_b_y - 1}] [expr {$supply_x + 0.5}] [expr {$comp_a_y + 1}]

select top cell
puts "mux_core [box values]"
gds write $out/mux_core_magic.gds
quit -noprompt
