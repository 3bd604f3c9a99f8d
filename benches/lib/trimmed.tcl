# Runs a whole-channel deck, after a trim search unless the deck's own code is asked for.
# A deck can hold only one transient, because the sequencer's co-simulation cannot be restarted, so the
# search (benches/trim_search.sp) and the measurement are separate runs of the same sample.
# usage, as a signoff command bench: tclsh benches/lib/trimmed.tcl BENCH [corner|die|fixed|plain]
#   corner: the code is searched at the run's own temperature and supply
#   die: the code is searched at 27 C and 3.3 V, as a die is trimmed once, and then held
#   fixed: no search, the deck's own code
#   plain: no search, the deck's own code and DVDD from the header, as signoff gives it to a deck bench
set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib decks.tcl]

open_run SIGNOFF_VDD
set parallel 1
lassign $argv bench where
set program "trimmed $bench"
if {$where eq ""} {
    set where corner
}
if {$bench eq "" || ![file readable [file join $root benches $bench.sp]] || $where ni {corner die fixed plain}} {
    puts stderr "usage: trimmed.tcl BENCH \[corner|die|fixed|plain\], with benches/BENCH.sp"
    exit 2
}

link_sequencer
cd $folder

if {$where in {fixed plain}} {
    set code 3
} else {
    set code [search_trim $where]
    puts "trim_code = $code"
}

# DVDD sits at the same point of its range as AVDD, which matters where a row moves the supply off the corner,
# but for a plain run, which keeps the corner's DVDD from the header
if {$where eq "plain"} {
    write_deck $bench [body_of $bench $code]
} else {
    write_deck $bench [body_of $bench $code] "" [format ".param dvdd=%.4g" [paired_dvdd $env(SIGNOFF_VDD)]]
}
simulate $bench
file copy -force $bench.log run.log
dict for {name value} [measure::read_figures run.log] {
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
