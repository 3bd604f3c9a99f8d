#!/usr/bin/env tclsh
# Half-to-half offset by block: the offset bench's mismatch samples with one block at a time held nominal.
# usage: tclsh benches/offset_breakdown.tcl SAMPLES CORES [GROUP ...]
#
# Each group runs in a copy of the project under build/breakdown, in which every kit device of the group gets
# mm_ok=0. The kit still draws that device's random numbers, so every other device sees the same draws as in
# the run with all mismatch on, and the difference of the two runs, sample by sample, is the group's share.
source [file join [file dirname [info script]] lib measure.tcl]

set root [pwd]
set models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rhigh rsil npn13G2 cap_cmim}
set groups {
    gm         {build/xschem/gm.spice all}
    ota        {build/xschem/ota.spice all}
    switches   {build/xschem/tgate.spice all}
    capacitors {spice/integrator.sp cap_cmim spice/track_hold.sp cap_cmim}
    mux        {build/xschem/mux_core.spice all spice/mux.sp all}
    buffer     {build/xschem/buffer.spice all}
    bias       {build/xschem/bias.spice all}
    drivers    {build/xschem/phase_driver.spice all build/xschem/level_shifter.spice all}
}

# mm_ok=0 on every instance line of a kit device (of one model, or of all), ahead of any $ comment
proc hold_nominal {path which} {
    global models
    set kinds [expr {$which eq "all" ? $models : [list $which]}]
    set lines {}
    set held 0
    foreach line [split [measure::read_text $path] \n] {
        set words [split [lindex [split $line \$] 0]]
        foreach word $words {
            if {[lsearch -exact $kinds $word] >= 0 && [string match -nocase x* $line]} {
                set cut [string first \$ $line]
                if {$cut < 0} {
                    set line "$line mm_ok=0"
                } else {
                    set line "[string trimright [string range $line 0 [expr {$cut - 1}]]] mm_ok=0 [string range $line $cut end]"
                }
                incr held
                break
            }
        }
        lappend lines $line
    }
    if {$held == 0} {
        error "no kit device of $which in $path"
    }
    measure::write_text $path [join $lines \n]
    return $held
}

# the project's files that a signoff sim of the offset bench reads
proc copy_project {folder} {
    global root
    file delete -force $folder
    file mkdir $folder [file join $folder build] [file join $folder tests]
    foreach part {benches spice signoff} {
        file copy [file join $root $part] [file join $folder $part]
    }
    file copy [file join $root tests cases] [file join $folder tests cases]
    foreach part {xschem rtl} {
        file copy [file join $root build $part] [file join $folder build $part]
    }
}

# offset of every sample of a run, in sample order; a missing sample fails
proc run_offsets {folder} {
    global samples cores
    set out [file join $folder out]
    cd $folder
    set status [catch {exec signoff sim signoff/survey_pulse.toml offset --corner tt --samples $samples -j $cores \
        --out $out >& [file join $folder sim.log]} message]
    cd $::root
    set offsets {}
    for {set k 1} {$k <= $samples} {incr k} {
        set log [file join $out spec offset tt_sample_$k post.log]
        if {![file readable $log]} {
            error "sample $k of $folder has no result, see [file join $folder sim.log]"
        }
        lappend offsets [lindex [measure::require [measure::read_figures $log] diff_mv] 0]
    }
    return $offsets
}

# each sample's offset with all mismatch less the same sample with the group nominal
proc paired_shares {with without} {
    if {[llength $with] != [llength $without] || [llength $with] == 0} {
        error "paired_shares: [llength $with] samples against [llength $without]"
    }
    set shares {}
    foreach a $with b $without {
        lappend shares [expr {$a - $b}]
    }
    return $shares
}

# run only when called as a script, so the tests can source the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv samples cores
    set chosen [lrange $argv 2 end]
    if {![string is integer -strict $samples] || $samples < 2 || ![string is integer -strict $cores] || $cores < 1} {
        puts stderr "usage: offset_breakdown.tcl SAMPLES CORES \[GROUP ...\] with SAMPLES >= 2"
        exit 2
    }
    if {[llength $chosen] == 0} {
        set chosen [dict keys $groups]
    }
    foreach name $chosen {
        if {![dict exists $groups $name]} {
            puts stderr "unknown group $name, known: [dict keys $groups]"
            exit 2
        }
    }

    set work [file join $root build breakdown]
    file mkdir $work
    copy_project [file join $work all]
    set reference [run_offsets [file join $work all]]
    lassign [measure::three_sigma $reference] mean spread
    puts [format "all_3sigma_mv = %.4g" $spread]
    puts [format "all_mean_mv = %.4g" $mean]

    foreach name $chosen {
        set folder [file join $work $name]
        copy_project $folder
        set held 0
        foreach {path which} [dict get $groups $name] {
            incr held [hold_nominal [file join $folder $path] $which]
        }
        set offsets [run_offsets $folder]
        set shares [paired_shares $reference $offsets]
        puts [format "%s_devices = %d" $name $held]
        puts [format "%s_nominal_3sigma_mv = %.4g" $name [lindex [measure::three_sigma $offsets] 1]]
        puts [format "%s_share_3sigma_mv = %.4g" $name [lindex [measure::three_sigma $shares] 1]]
    }
}
