# Deck runs shared by the command benches: a bench body at a trim code, a deck around signoff's header, runs
# at most $parallel at once. The caller sets root, parallel and program, and open_run sets folder.

proc fail {message} {
    global program
    puts stderr "$program: $message"
    exit 1
}

# a deck body of benches/, with the corner's dvdd and the trim code set
proc body_of {bench {code 3}} {
    global root
    set body [string map [list ".param dvdd=1.2 " ".param "] [measure::flatten [file join $root benches $bench.sp] $root]]
    if {$code != 3} {
        set index [lsearch -exact $body ".param trim=3"]
        if {$index < 0} {
            fail "$bench: no '.param trim=3' line to set"
        }
        lset body $index ".param trim=$code"
    }
    return $body
}

# writes NAME.sp in the run folder; the header may be a mismatch copy of signoff's, and lines after it
# override it (a .temp line wins over the header's)
proc write_deck {name body {header ""} {after ""}} {
    global folder env root
    if {$header eq ""} {
        set header $env(SIGNOFF_HEADER)
    }
    set text "* $name at $env(SIGNOFF_CORNER)\n"
    # ngspice lowers the case of sim_args paths, so the sequencer is linked into the run folder
    append text [string map [list "$root/build/rtl/sequencer.vvp" ./sequencer.vvp] [join [lrange $body 1 end] \n]]
    append text "\n.include \"$env(SIGNOFF_NETLIST)\"\n.include \"$header\"\n"
    if {$after ne ""} {
        append text "$after\n"
    }
    append text ".end\n"
    measure::write_text [file join $folder $name.sp] $text
}

# runs the decks, at most $parallel at once, and fails on any ngspice error
proc simulate {names} {
    global parallel simulation
    set queue $names
    set simulation(running) {}
    while {[llength $queue] || [llength $simulation(running)]} {
        while {[llength $queue] && [llength $simulation(running)] < $parallel} {
            set queue [lassign $queue name]
            set pipe [open [list | sh -c "exec ngspice -b $name.sp > $name.log 2>&1"] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list simulation_ended $name $pipe]
            lappend simulation(running) $name $pipe
        }
        vwait simulation(ended)
    }
}

# a run has ended when its pipe closes; a failed run stops the others and the bench
proc simulation_ended {name pipe} {
    global folder simulation
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set index [lsearch -exact $simulation(running) $name]
    set simulation(running) [lreplace $simulation(running) $index [expr {$index + 1}]]
    set text [measure::read_text [file join $folder $name.log]]
    set faults [regexp -all -inline -line {^.*(?:Error|error:|aborted|Timestep too small|failed!).*$} $text]
    if {$status || [llength $faults]} {
        puts stderr "$name: ngspice failed, see [file join $folder $name.log]"
        foreach line [lrange $faults 0 4] {
            puts stderr "  $line"
        }
        foreach {other channel} $simulation(running) {
            catch {exec kill {*}[pid $channel]}
        }
        exit 1
    }
    set simulation(ended) $name
}

proc figures_of {name names} {
    global folder
    if {[catch {measure::require [measure::read_figures [file join $folder $name.log]] $names} values]} {
        fail "$name: $values"
    }
    foreach figure $names value $values {
        if {[catch {fit::number $value $figure} message]} {
            fail "$name: $message"
        }
    }
    return $values
}

# The trim code nearest 0.1 V/pC, from one pulse at code 3 at the run's own corner, or where a die is trimmed
# once (27 C, AVDD 3.3 V, DVDD 1.2 V), after which the code stays over temperature and supply.
# C_F does not follow the code's ratio exactly over several steps (on ff at 27 C, code 3 pointed at 6 where 5 is
# nearer), so the die's code is read again at the code that the first pulse gives, and taken from that reading.
proc search_trim {where} {
    switch -- $where {
        corner {
            set after ""
        }
        die {
            set after ".temp 27\n.param vdd=3.3\n.param dvdd=1.2"
        }
        default {
            fail "trim search: '$where' is neither corner nor die"
        }
    }
    write_deck trim_search [body_of trim_search] "" $after
    simulate trim_search
    set code [measure::trim_code [figures_of trim_search gain_vpc] 0.1]
    if {$where eq "die" && $code != 3} {
        write_deck trim_check [body_of trim_search $code] "" $after
        simulate trim_check
        set code [measure::trim_code [figures_of trim_check gain_vpc] 0.1 $code]
    }
    return $code
}

# DVDD at the same point of its 1.08 to 1.32 V range as AVDD in its 3.0 to 3.6 V range
proc paired_dvdd {vdd} {
    if {![string is double -strict $vdd] || $vdd < 3.0 || $vdd > 3.6} {
        fail "AVDD '$vdd' is outside 3.0 to 3.6 V"
    }
    return [expr {1.2 + 0.4 * ($vdd - 3.3)}]
}

# the run folder of a command bench; fails outside signoff or without the further variables named
proc open_run {{more {}}} {
    global env folder
    foreach name [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER {*}$more] {
        if {![info exists env($name)]} {
            puts stderr "$name is not set: run this through signoff"
            exit 2
        }
    }
    set folder $env(SIGNOFF_DIR)
}

# the co-simulated sequencer, linked into the run folder
proc link_sequencer {} {
    global root folder
    set vvp [file join $root build rtl sequencer.vvp]
    if {![file readable $vvp]} {
        fail "no $vvp: run make rtl"
    }
    file delete [file join $folder sequencer.vvp]
    file link -symbolic [file join $folder sequencer.vvp] $vvp
}
