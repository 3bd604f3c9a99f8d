# Plots the demo run: input, output and the held samples, as a small PNG
# usage: tclsh benches/plot_demo.tcl SIGNOFF_OUT PNG
lassign $argv folder png
set run [file join $folder spec demo tt]
foreach name {demo.dat run.log} {
    if {![file readable [file join $run $name]]} {
        puts stderr "no [file join $run $name]: run the demo bench first"
        exit 1
    }
}

# held samples and their read times
set channel [open [file join $run run.log] r]
set samples {}
foreach line [split [read $channel] \n] {
    if {[regexp {^sample_(\d+)\s*=\s*(\S+)} $line -> k value]} {
        lappend samples [expr {130 + ($k + 1) * 25 + 22.5}] $value
        puts [format "period %2d  held sample %+.4f V" $k $value]
    }
}
close $channel
if {[llength $samples] == 0} {
    puts stderr "the demo log holds no held sample"
    exit 1
}
set points [file join $run samples.dat]
set channel [open $points w]
foreach {t v} $samples {
    puts $channel "$t $v"
}
close $channel

set script [file join $run plot.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,420 font ',10'
set output '[file normalize $png]'
set xlabel 'time (ns)'
set ylabel 'V'
set key top left
set grid
set xrange \[100:530\]
plot '[file join $run demo.dat]' using (\$1*1e9):2 with lines lw 1.5 title 'V(OUTP) - V(OUTN)', \\
     '' using (\$3*1e9):(\$4*10) with lines lc rgb '#999999' title '10 x (V(INP) - V(INN))', \\
     '$points' using 1:2 with points pt 7 ps 1.2 lc rgb '#d62728' title 'held samples'"
close $channel
exec gnuplot $script
puts "wrote $png"
