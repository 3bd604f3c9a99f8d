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
            launch $name
        }
        vwait simulation(ended)
    }
}

proc launch {name} {
    global simulation
    set pipe [open [list | sh -c "exec ngspice -b $name.sp > $name.log 2>&1"] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list simulation_ended $name $pipe]
    lappend simulation(running) $name $pipe
}

# A deck at trapezoidal integration that stops with "timestep too small" runs again with damped trapezoidal
# integration (xmu=0.45), and after a second stop with gear at xtrtol 3, the setting of every whole-channel deck
# before (note on whole-channel runs that stop with "timestep too small").
proc next_setting {text} {
    if {[regsub -all -line {^option method=trap$} $text "option method=trap xmu=0.45" damped] == 1} {
        return [list "damped trapezoidal integration (xmu=0.45)" $damped]
    }
    if {[regsub -all -line {^option method=trap xmu=0\.45$} $text "option method=gear" text] != 1} {
        error "next_setting: the deck does not set trapezoidal integration exactly once"
    }
    if {[regsub -all -line {^set xtrtol=\d+$} $text "set xtrtol=3" text] != 1} {
        error "next_setting: the deck does not set xtrtol exactly once"
    }
    return [list "gear at xtrtol 3" $text]
}

proc run_again {name} {
    global folder
    set path [file join $folder $name.sp]
    if {[catch {next_setting [measure::read_text $path]} result]} {
        return 0
    }
    lassign $result setting deck
    set kept $name.[incr ::stops($name)].log
    file rename -force [file join $folder $name.log] [file join $folder $kept]
    measure::write_text $path $deck
    puts "$name: stopped with \"timestep too small\" (kept as $kept), run again with $setting"
    launch $name
    return 1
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
    if {[regexp {Timestep too small} $text] && [run_again $name]} {
        return
    }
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
# A die has one code, so the runs of one process (its corner and its crossings) share one search, as the benches
# of one corner share the corner's own: the code is kept under build/trim_codes, named by the digest of
# everything that the search simulates (trim_key), and a run whose search would simulate the same takes it from
# there, with the search's logs.
proc search_trim {where} {
    global root folder env
    set header [measure::read_text $env(SIGNOFF_HEADER)]
    switch -- $where {
        corner {
            set header_path $env(SIGNOFF_HEADER)
            set header [header_body $header]
        }
        die {
            if {[catch {die_header $header} header]} {
                fail $header
            }
            set header_path [file join $folder trim_header.spice]
            measure::write_text $header_path "* the header of a die's trim, at 27 C and 3.3 V\n$header"
        }
        default {
            fail "trim search: '$where' is neither corner nor die"
        }
    }
    set body [body_of trim_search]
    set key [trim_key $where $body [measure::read_text $env(SIGNOFF_NETLIST)] $header \
        [measure::read_text [file join $root build rtl sequencer.vvp]]]
    set store [file join $root build trim_codes $key]
    if {[file isdirectory $store]} {
        return [stored_trim $store]
    }
    write_deck trim_search $body $header_path
    simulate trim_search
    set code [measure::trim_code [figures_of trim_search gain_vpc] 0.1]
    set logs trim_search.log
    if {$where eq "die" && $code != 3} {
        write_deck trim_check [body_of trim_search $code] $header_path
        simulate trim_check
        set code [measure::trim_code [figures_of trim_check gain_vpc] 0.1 $code]
        lappend logs trim_check.log
    }
    keep_trim $store $code $logs
    return $code
}

# a header or netlist without its title line, which names the run or the bench
proc header_body {text} {
    set lines [split $text \n]
    if {[string match {\**} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# a run's header at the temperature and supplies where a die is trimmed, without its title line; it fails
# unless the header sets each of them exactly once
proc die_header {text} {
    set lines {}
    set seen [dict create temp 0 vdd 0 dvdd 0]
    foreach line [split [header_body $text] \n] {
        if {[regexp -nocase {^\.temp\s} $line]} {
            set line ".temp 27"
            dict incr seen temp
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=3.3"
            dict incr seen vdd
        } elseif {[regexp -nocase {^\.param\s+dvdd\s*=} $line]} {
            set line ".param dvdd=1.2"
            dict incr seen dvdd
        }
        lappend lines $line
    }
    dict for {name count} $seen {
        if {$count != 1} {
            error "die_header: the header sets $name $count times, once is needed"
        }
    }
    return [join $lines \n]
}

# the digest of a trim search: its kind, deck body, netlist, header (without its title line) and sequencer; the
# netlist's title line names the bench, so it is left out too
proc trim_key {where body netlist header sequencer} {
    if {$where ni {corner die}} {
        error "trim_key: '$where' is neither corner nor die"
    }
    set netlist [header_body $netlist]
    set text [join [list "trim search 1" $where $body $netlist $header $sequencer] "\n\x00\n"]
    if {[catch {exec sha256sum << $text} digest] || ![regexp {^([0-9a-f]{64})\s} $digest -> key]} {
        error "trim_key: no digest: $digest"
    }
    return $key
}

# stores a code found in this run under its key, with the search's logs; where another run stored the same key
# meanwhile, both codes must agree
proc keep_trim {store code logs} {
    global folder
    set part "$store.[pid]"
    file mkdir $part
    measure::write_text [file join $part code] "$code\n"
    measure::write_text [file join $part from] "$folder\n"
    foreach log $logs {
        file copy -force [file join $folder $log] $part
    }
    # mv -T renames the folder or fails where the key is kept already (Tcl's rename would move it inside)
    if {[catch {exec mv -T $part $store 2>@1}]} {
        file delete -force $part
        if {[catch {read_trim_store $store} result]} {
            fail $result
        }
        lassign $result stored from
        if {$stored != $code} {
            fail "trim search: code $code here, but $stored in $store from the same search"
        }
        puts "trim search: code $code, as the same search in $from found"
    }
}

# the code of a stored search, with its logs copied into this run; a missing or garbled store fails
proc stored_trim {store} {
    global folder
    if {[catch {read_trim_store $store} result]} {
        fail $result
    }
    lassign $result code from
    foreach log [glob -nocomplain -directory $store *.log] {
        file copy -force $log $folder
    }
    measure::write_text [file join $folder trim_code.txt] "code $code, from the search in $from, kept in $store\n"
    puts "trim search: code $code, as the same search in $from found"
    return $code
}

proc read_trim_store {store} {
    foreach name {code from} {
        set path [file join $store $name]
        if {![file readable $path]} {
            error "trim store $store has no $name"
        }
        set $name [string trim [measure::read_text $path]]
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim store $store: '$code' is not a code of the bank"
    }
    if {$from eq "" || ![llength [glob -nocomplain -directory $store trim_search.log]]} {
        error "trim store $store: no search log or folder"
    }
    return [list $code $from]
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
