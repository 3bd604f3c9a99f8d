#!/usr/bin/env tclsh
# Sweep each pair's parallel compensation (its R_C in mux_core) and plot the error of mux and buffers.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
set work [file join $root build mux comp_sweep]
set pdk $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
file mkdir $work

# length in um of each half of R_C (2 um wide rppd) for each case; none removes the pmos pair
set cases {none 25 under 50 right 25 over 12.5}

set core [measure::read_text [file join $root build xschem mux_core.spice]]
set buffer [measure::read_text [file join $root build xschem buffer.spice]]
set deck [string map [list {$ROOT} $root] [measure::read_text [file join $root benches comp_sweep.sp]]]
set lines [split $deck "\n"]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] "\n"]

set plot {}
foreach half {a b} select {1 0} dash {1 2} {
    set pair [string toupper $half]
    foreach {name length} $cases {
        set dir [file join $work $half $name]
        file mkdir $dir
        file copy -force [file join $pdk .spiceinit] $dir

        # only the selected pair's knob changes between cases
        regsub -all "(XR${pair}C\[PN\] \[^\\n\]* l=)\[0-9.e-\]+" $core "\\1${length}e-6" variant
        if {$name eq "none"} {
            regsub -all -line "^(XM${pair}\[PN\] )" $variant {*\1} variant
        }
        set header "$title\n"
        foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
            append header ".lib $pdk/models/$lib $section\n"
        }
        append header ".param vdd=3.3\n.temp 27\n"
        measure::write_text [file join $dir cells.spice] "$variant\n$buffer\n"
        measure::write_text [file join $dir run.sp] "$header.include cells.spice\n[string map [list {.param sel=1} ".param sel=$select"] $body]"

        set here [pwd]
        cd $dir
        if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
            puts stderr "comp_sweep: ngspice failed for half $half, $name: $message"
            exit 1
        }
        cd $here

        set xs {}; set ys {}
        foreach row [split [string trim [measure::read_text [file join $dir comp_sweep.txt]]] "\n"] {
            lassign $row x y
            lappend xs $x
            lappend ys $y
        }
        if {[llength $xs] < 10} {
            puts stderr "comp_sweep: half $half, $name: [llength $xs] points in comp_sweep.txt"
            exit 1
        }
        # the fit and the worst deviation are the measurement library's, which has its tests
        lassign [measure::line_fit $xs $ys] gain offset
        set worst [expr {abs([measure::max_deviation $xs $ys $gain $offset])}]
        set table {}
        foreach x $xs y $ys {
            append table [format "%g %g\n" $x [expr {($y - ($gain * $x + $offset)) * 1000.0}]]
        }
        set data [file join $work $half.$name.dat]
        measure::write_text $data $table
        puts [format "half %s %-6s R_C 2 x %-5s um  gain=%.4f  error=%.3f mV" $half $name $length $gain [expr {$worst * 1000.0}]]
        lappend plot "'$data' using 1:2 with lines lw 2 dt $dash lc '[dict get {none #888888 under #1f77b4 right #2ca02c over #d62728} $name]' title '$half $name'"
    }
}

# one small figure for the docs
set script "set terminal pngcairo size 720,460 font ',10'\n"
append script "set output '[file join $root doc mux_compensation.png]'\n"
append script "set xlabel 'input, V differential'\nset ylabel 'error from best line, mV at the output'\n"
append script "set grid\nset key top center maxrows 4\n"
append script "plot [join $plot {, }]\n"
measure::write_text [file join $work plot.gp] $script
exec gnuplot [file join $work plot.gp]
