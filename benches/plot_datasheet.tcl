# Draws one datasheet plot from a signoff sim run at tt, with the run named in its footer
# usage: tclsh benches/plot_datasheet.tcl transfer|inl|residue SIGNOFF_OUT PNG
set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib plot_data.tcl]

lassign $argv kind folder png
set benches {transfer model inl model residue plot_residue}
if {$argc != 3 || ![dict exists $benches $kind]} {
    puts stderr "usage: tclsh benches/plot_datasheet.tcl transfer|inl|residue SIGNOFF_OUT PNG"
    exit 2
}
set bench [dict get $benches $kind]
set run [file join $folder spec $bench tt]

proc fail {message} {
    puts stderr "plot_datasheet: $message"
    exit 1
}

proc log_of {name} {
    global run bench
    set path [file join $run $name]
    if {![file readable $path]} {
        fail "no $path: run signoff sim signoff/survey_pulse.toml $bench --corner tt first"
    }
    return $path
}

# footer: the run's command, corner, date and the commit of the tree
set command "signoff sim signoff/survey_pulse.toml $bench --corner tt"
if {$kind eq "inl"} {
    append command ", vvp inl_sweep +curve"
}
set date [clock format [file mtime [log_of command.log]] -format %Y-%m-%d]
# make plots rewrites the other plots of doc/ first, which does not count as a change of the tree
if {[catch {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- . {:(exclude)doc/*.png}] ne ""} {
        append commit "-dirty"
    }
} message]} {
    fail "git: $message"
}
set footer "$command, $date, commit $commit"

set data [file join $run plot_$kind.dat]
set channel [open $data w]
switch -- $kind {
    transfer {
        set figures [measure::read_figures [log_of model_hold.log]]
        set printed [measure::read_figures [log_of command.log]]
        set charges [plot_data::read_case [file join $root tests cases model_hold.case]]
        foreach half {a b} periods {{6 8 10 12 14 16 18 20 22} {7 9 11 13 15 17 19 21 23}} {
            if {[catch {
                set tail [lindex [measure::require $printed tail_share_$half] 0]
                set rows [plot_data::transfer $figures $charges $periods $tail]
            } message]} {
                fail "half $half: $message"
            }
            foreach row $rows {
                puts $channel $row
            }
            puts $channel "\n"
        }
        set plot "set xlabel 'charge integrated (pC)'
set ylabel 'held output (V differential)'
set key top left
plot '$data' index 0 using 1:2 with linespoints pt 7 lw 1.5 title 'half A', \\
     '' index 1 using 1:2 with linespoints pt 5 dt 2 lw 1.5 title 'half B'"
    }
    inl {
        set params [log_of model_params.txt]
        set vvp [file join $root build model inl_sweep.vvp]
        if {![file readable $vvp]} {
            fail "no $vvp: run make model"
        }
        if {[catch {exec vvp -n $vvp +params=$params +curve 2>@1} output]} {
            fail "inl_sweep: $output"
        }
        measure::write_text [file join $run inl_curve.log] $output
        if {[catch {plot_data::inl_curve $output} curve]} {
            fail $curve
        }
        foreach half {a b} {
            foreach row [dict get $curve $half] {
                puts $channel $row
            }
            puts $channel "\n"
        }
        set plot "set xlabel 'charge (pC)'
set ylabel 'deviation from the common line (% FS)'
set key bottom left
plot '$data' index 0 using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 title 'half A', \\
     '' index 1 using 1:2 with linespoints pt 5 ps 0.6 dt 2 lw 1.5 title 'half B'"
    }
    residue {
        set figures [measure::read_figures [log_of run.log]]
        foreach half {a b} pulse {10 19} {
            if {[catch {plot_data::residue $figures $pulse {6 7 8 9} 8} rows]} {
                fail "pulse in half $half: $rows"
            }
            foreach row $rows {
                puts $channel $row
            }
            puts $channel "\n"
        }
        set plot "set xlabel 'periods after the full-scale pulse (odd: the other half, even: its own)'
set ylabel 'held sample less idle pedestal (% FS)'
set xtics 1
set xrange \[0.5:8.5\]
set key top right
plot '$data' index 0 using (\$1-0.06):2 with linespoints pt 7 ps 1.2 lw 1.5 title 'pulse in half A', \\
     '' index 1 using (\$1+0.06):2 with linespoints pt 5 ps 1.2 lw 1.5 dt 2 title 'pulse in half B', \\
     0 with lines lc rgb '#999999' notitle"
    }
}
close $channel

set script [file join $run plot_$kind.gp]
measure::write_text $script "set terminal pngcairo size 640,400 font ',9'
set output '[file normalize $png]'
set grid
set bmargin 5
set label 1 '$footer' at screen 0.01, screen 0.02 font ',7' tc rgb '#555555' noenhanced
$plot
"
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot: $message"
}
puts "wrote $png ($footer)"
