# Tests of the shared trim search: the die's header, the search's digest and the kept codes
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
source [file join [file dirname [info script]] .. .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. .. benches lib decks.tcl]
# decks.tcl's fail ends the process; here it raises an error that a test can see
proc fail {message} {
    error $message
}

# a header as signoff writes it, for a process and a crossing
proc header {process temp vdd} {
    return [join [list "* $process temp=$temp vdd=$vdd" \
        ".lib /kit/cornerMOSlv.lib mos_$process" \
        ".option seed=1 method=gear rshunt=1e12" \
        ".temp $temp" ".param vdd=$vdd" ".param dvdd=1.2"] \n]
}

test die-header-sets-trim-point {the die's header is at 27 C, 3.3 V and 1.2 V whatever the crossing} -body {
    set text [die_header [header ss -40 3.0]]
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=3.3$} $text] \
        [regexp -line {^\.param dvdd=1.2$} $text] [regexp {temp=-40|3\.0|-40} $text]
} -result {1 1 1 0}

test die-header-same-for-crossings {two crossings of one process give one header} -body {
    expr {[die_header [header ss -40 3.0]] eq [die_header [header ss 105 3.6]]}
} -result 1

test die-header-keeps-process {the process line stays} -body {
    regexp -line {mos_ff$} [die_header [header ff 105 3.6]]
} -result 1

test die-header-no-temp {a header without a temperature fails} -body {
    die_header [string map {".temp -40" ""} [header ss -40 3.0]]
} -returnCodes error -match glob -result {*sets temp 0 times*}

test die-header-two-supplies {a header that sets AVDD twice fails} -body {
    die_header "[header ss -40 3.0]\n.param vdd=3.6"
} -returnCodes error -match glob -result {*sets vdd 2 times*}

test header-body-drops-title {only the title line goes} -body {
    header_body "* tt\n.temp 27\n* a comment"
} -result ".temp 27\n* a comment"

# digests
proc key {where process temp vdd {netlist "X1 a b cell"} {body "tran 1n 380n"}} {
    set text [header $process $temp $vdd]
    set text [expr {$where eq "die" ? [die_header $text] : [header_body $text]}]
    return [trim_key $where $body $netlist $text "vvp code"]
}

test key-is-digest {a digest is 64 hex digits} -body {
    regexp {^[0-9a-f]{64}$} [key die tt 27 3.3]
} -result 1

test key-die-crossings-share {the die's search is one for every crossing of a process} -body {
    expr {[key die ss -40 3.0] eq [key die ss 105 3.6]}
} -result 1

test key-process-differs {another process is another search} -body {
    expr {[key die ss -40 3.0] ne [key die ff -40 3.0]}
} -result 1

test key-corner-temperature-differs {searches at a corner's own temperature differ by temperature} -body {
    expr {[key corner ss -40 3.0] ne [key corner ss 105 3.0]}
} -result 1

test key-netlist-differs {a changed netlist is another search} -body {
    expr {[key die tt 27 3.3 "X1 a b cell"] ne [key die tt 27 3.3 "X1 a c cell"]}
} -result 1

test key-netlist-title {the netlist's title line, which names the bench, does not part two searches} -body {
    expr {[key corner tt 27 3.3 "* The cells of bench linearity\nX1 a b cell"] eq \
        [key corner tt 27 3.3 "* The cells of bench model\nX1 a b cell"]}
} -result 1

test key-netlist-comment {a comment further down the netlist still counts} -body {
    expr {[key corner tt 27 3.3 "* cells\n* one\nX1 a b cell"] ne [key corner tt 27 3.3 "* cells\n* two\nX1 a b cell"]}
} -result 1

test key-body-differs {a changed deck is another search} -body {
    expr {[key die tt 27 3.3 "X1 a b cell" "tran 1n 380n"] ne [key die tt 27 3.3 "X1 a b cell" "tran 1n 381n"]}
} -result 1

test key-kind-differs {the die's search and the corner's are kept apart, as only the first reads twice} -body {
    expr {[key die tt 27 3.3] ne [key corner tt 27 3.3]}
} -result 1

test key-unknown-kind {a kind of search other than corner or die fails} -body {
    trim_key wafer body netlist header vvp
} -returnCodes error -match glob -result {*neither corner nor die*}

# kept codes
proc run_folder {name} {
    global folder scratch_root
    set folder [file join $scratch_root $name]
    file delete -force $folder
    file mkdir $folder
    measure::write_text [file join $folder trim_search.log] "gain_vpc = 9.4e-02\n"
    measure::write_text [file join $folder trim_check.log] "gain_vpc = 9.9e-02\n"
}

test store-round-trip {a kept code comes back with its logs in another run} -body {
    set store [file join $scratch_root codes key1]
    file delete -force $store
    run_folder first
    keep_trim $store 5 {trim_search.log trim_check.log}
    run_folder second
    file delete [file join $folder trim_search.log] [file join $folder trim_check.log]
    list [stored_trim $store] [file exists [file join $folder trim_check.log]] \
        [string match "*first*" [measure::read_text [file join $folder trim_code.txt]]]
} -output "*code 5*" -match glob -result {5 1 1}

test store-same-code-twice {a second run that finds the same code keeps the first store} -body {
    set store [file join $scratch_root codes key2]
    file delete -force $store
    run_folder first
    keep_trim $store 2 {trim_search.log}
    run_folder second
    keep_trim $store 2 {trim_search.log}
    list [string trim [measure::read_text [file join $store code]]] [llength [glob -directory [file dirname $store] key2*]]
} -output "*code 2*" -match glob -result {2 1}

test store-other-code-fails {a second run that finds another code for the same search fails} -body {
    set store [file join $scratch_root codes key3]
    file delete -force $store
    run_folder first
    keep_trim $store 2 {trim_search.log}
    run_folder second
    keep_trim $store 4 {trim_search.log}
} -returnCodes error -output "*" -match glob -result {*code 4 here, but 2*}

test store-garbled-code {a store whose code is not a code of the bank fails} -body {
    set store [file join $scratch_root codes key4]
    file delete -force $store
    file mkdir $store
    measure::write_text [file join $store code] "3.5\n"
    measure::write_text [file join $store from] "/some/run\n"
    measure::write_text [file join $store trim_search.log] "gain_vpc = 1e-01\n"
    stored_trim $store
} -returnCodes error -match glob -result {*'3.5' is not a code*}

test store-code-out-of-bank {a code above 7 fails} -body {
    set store [file join $scratch_root codes key5]
    file delete -force $store
    file mkdir $store
    measure::write_text [file join $store code] "8\n"
    measure::write_text [file join $store from] "/some/run\n"
    measure::write_text [file join $store trim_search.log] "gain_vpc = 1e-01\n"
    stored_trim $store
} -returnCodes error -match glob -result {*'8' is not a code*}

test store-missing-from {a store that does not name its run fails} -body {
    set store [file join $scratch_root codes key6]
    file delete -force $store
    file mkdir $store
    measure::write_text [file join $store code] "3\n"
    stored_trim $store
} -returnCodes error -match glob -result {*has no from*}

test store-missing-log {a store without the search's log fails} -body {
    set store [file join $scratch_root codes key7]
    file delete -force $store
    file mkdir $store
    measure::write_text [file join $store code] "3\n"
    measure::write_text [file join $store from] "/some/run\n"
    stored_trim $store
} -returnCodes error -match glob -result {*no search log*}

file delete -force $scratch_root
cleanupTests
