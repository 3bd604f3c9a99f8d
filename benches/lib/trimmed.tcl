# Runs a whole-channel deck after a trim search, in two ngspice processes.
# A deck can hold only one transient, because the sequencer's co-simulation cannot be restarted, so the
# search (benches/trim_search.sp) and the measurement are separate runs at the same corner and sample.
# usage, as a signoff command bench: tclsh benches/lib/trimmed.tcl BENCH
source [file join [file dirname [info script]] measure.tcl]

set bench [lindex $argv 0]
set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
if {$bench eq "" || ![file readable [file join $root benches $bench.sp]]} {
    puts stderr "usage: trimmed.tcl BENCH, with benches/BENCH.sp"
    exit 2
}

# one ngspice run of a deck body at this corner; returns the log's text, fails on any error
proc simulate {name body} {
    global folder env root
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* $name at $env(SIGNOFF_CORNER)"
    # ngspice lowers the case of sim_args paths, so the sequencer is linked into the run folder
    puts $channel [string map [list "$root/build/rtl/sequencer.vvp" ./sequencer.vvp] [join [lrange $body 1 end] \n]]
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".end"
    close $channel
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set faults [regexp -all -inline -line {^.*(?:Error|error:|aborted|Timestep too small|failed!).*$} $text]
    if {$status || [llength $faults]} {
        puts stderr "$name: ngspice failed, see $log"
        foreach line [lrange $faults 0 4] {
            puts stderr "  $line"
        }
        exit 1
    }
    return $log
}

set vvp [file join $root build rtl sequencer.vvp]
if {![file readable $vvp]} {
    puts stderr "no $vvp: run make rtl"
    exit 1
}
file delete [file join $folder sequencer.vvp]
file link -symbolic [file join $folder sequencer.vvp] $vvp
cd $folder

# drop the decks' own default of dvdd, which the corner sets
proc body_of {bench} {
    global root
    return [string map [list ".param dvdd=1.2 " ".param "] [measure::flatten [file join $root benches $bench.sp] $root]]
}

# trim search at code 3
set search [measure::read_figures [simulate trim_search [body_of trim_search]]]
set gain [lindex [measure::require $search gain_code3_vpc] 0]
set code [measure::trim_code $gain 0.1]
puts "gain_code3_vpc = $gain"
puts "trim_code = $code"

# the bench itself at the chosen code
set body [body_of $bench]
set index [lsearch -exact $body ".param trim=3"]
if {$index < 0} {
    puts stderr "$bench: no '.param trim=3' line to set"
    exit 1
}
lset body $index ".param trim=$code"
set log [simulate $bench $body]
file copy -force $log [file join $folder run.log]
dict for {name value} [measure::read_figures $log] {
    puts "$name = $value"
}

# figures derived from the samples
set post [file join $root benches post $bench.tcl]
if {[file exists $post]} {
    if {[catch {exec tclsh $post 2>@1} output]} {
        puts stderr $output
        exit 1
    }
    puts $output
}
