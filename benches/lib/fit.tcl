# Least-squares fits that turn block simulations into the real-number model's parameters

namespace eval fit {
    namespace export least_squares polynomial taylor hold read_table full_scale_charge write_params read_params
}

# Tcl takes nan and inf for doubles, which a failed ngspice measure can print
proc fit::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# coefficients that minimise |rows * c - ys|, through the normal equations
proc fit::least_squares {rows ys} {
    set count [llength $rows]
    if {$count != [llength $ys]} {
        error "least_squares: $count rows against [llength $ys] values"
    }
    if {$count == 0} {
        error "least_squares: no rows"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "least_squares: $count rows for $width unknowns"
    }
    foreach row $rows y $ys {
        if {[llength $row] != $width} {
            error "least_squares: rows of unequal length"
        }
        foreach value [list {*}$row $y] {
            fit::number $value least_squares
        }
    }

    # normal equations, each column scaled to unit size to keep them well conditioned
    set scales {}
    for {set j 0} {$j < $width} {incr j} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $j]))}]
        }
        if {$largest == 0.0} {
            error "least_squares: column $j is all zero"
        }
        lappend scales $largest
    }
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * [lindex $row $j] / [lindex $scales $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows y $ys {
            set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * $y}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * $count} {
            error "least_squares: the columns are not independent"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $width]
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set coefficients {}
    foreach value $solution scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }
    return $coefficients
}

# y = c0 + c1 x + ... + cN x^N
proc fit::polynomial {xs ys order} {
    set rows {}
    foreach x $xs {
        fit::number $x polynomial
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {double($x) ** $power}]
        }
        lappend rows $row
    }
    return [fit::least_squares $rows $ys]
}

# coefficients of the same polynomial in (x - x0)
proc fit::taylor {coefficients x0} {
    set order [expr {[llength $coefficients] - 1}]
    set shifted {}
    for {set k 0} {$k <= $order} {incr k} {
        set sum 0.0
        for {set n $k} {$n <= $order} {incr n} {
            set binomial 1.0
            for {set i 0} {$i < $k} {incr i} {
                set binomial [expr {$binomial * ($n - $i) / ($i + 1)}]
            }
            set sum [expr {$sum + [lindex $coefficients $n] * $binomial * double($x0) ** ($n - $k)}]
        }
        lappend shifted $sum
    }
    return $shifted
}

# Held samples of one half in the order they were taken, each with its charge (pC).
# A sample is u = c0 + c1 q + c2 q^2 + c3 q^3 + r u_prev, and the first one, taken after idle
# periods, is its own u_prev. The pedestal is the idle fixed point c0 / (1 - r).
proc fit::hold {charges samples} {
    if {[llength $charges] != [llength $samples]} {
        error "hold: [llength $charges] charges against [llength $samples] samples"
    }
    if {[llength $samples] < 6} {
        error "hold: [llength $samples] samples, at least six are needed"
    }
    set rows {}
    set previous [fit::number [lindex $samples 0] hold]
    foreach q $charges u $samples {
        fit::number $q hold
        fit::number $u hold
        lappend rows [list 1.0 $q [expr {$q ** 2}] [expr {$q ** 3}] $previous]
        set previous $u
    }
    lassign [fit::least_squares $rows $samples] c0 c1 c2 c3 r
    if {abs($r) >= 0.5} {
        error "hold: residue $r is not a small fraction"
    }
    set squares 0.0
    foreach row $rows u $samples {
        set fitted 0.0
        foreach value $row coefficient [list $c0 $c1 $c2 $c3 $r] {
            set fitted [expr {$fitted + $value * $coefficient}]
        }
        set squares [expr {$squares + ($u - $fitted) ** 2}]
    }
    return [dict create pedestal [expr {$c0 / (1 - $r)}] c1 $c1 c2 $c2 c3 $c3 residue $r \
        rms [expr {sqrt($squares / [llength $samples])}]]
}

# As hold, where a sample takes its own charge and a share of the charge of the period before, which
# falls in the other half. The share is found by a golden-section search between 0 and 0.5.
proc fit::hold_with_tail {owns befores samples} {
    if {[llength $owns] != [llength $befores]} {
        error "hold_with_tail: [llength $owns] charges against [llength $befores] charges before"
    }
    foreach value [concat $owns $befores] {
        fit::number $value hold_with_tail
    }
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set low 0.0
    set high 0.5
    for {set k 0} {$k < 40} {incr k} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        foreach share [list $left $right] {
            set charges [lmap own $owns before $befores {expr {$own + $share * $before}}]
            set rms($share) [dict get [fit::hold $charges $samples] rms]
        }
        if {$rms($left) < $rms($right)} {
            set high $right
        } else {
            set low $left
        }
        array unset rms
    }
    set share [expr {($low + $high) / 2}]
    set result [fit::hold [lmap own $owns before $befores {expr {$own + $share * $before}}] $samples]
    dict set result tail $share
    return $result
}

# two columns of an ngspice wrdata file, at least count rows of numbers
proc fit::read_table {path {count 5}} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set xs {}
    set ys {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "$path: cannot read '$line'"
        }
        lassign $line x y
        lappend xs [fit::number $x $path]
        lappend ys [fit::number $y $path]
    }
    if {[llength $xs] < $count} {
        error "$path: [llength $xs] rows, at least $count are needed"
    }
    return [list $xs $ys]
}

# charge that lifts the output by swing above the pedestal, with the mux's residual applied
proc fit::full_scale_charge {gain k2 k3 m2 m3 swing} {
    foreach value [list $gain $k2 $k3 $m2 $m3 $swing] {
        fit::number $value full_scale_charge
    }
    if {$gain <= 0 || $swing <= 0} {
        error "full_scale_charge: gain $gain and swing $swing must be positive"
    }
    set low 0.0
    set high [expr {3.0 * $swing / $gain}]
    set step [expr {$high / 300}]
    set last 0.0
    for {set q $step} {$q <= $high} {set q [expr {$q + $step}]} {
        set x [expr {$gain * $q + $k2 * $q ** 2 + $k3 * $q ** 3}]
        set out [expr {$x * (1 + $m2 * $x + $m3 * $x ** 2)}]
        if {$out < $last} {
            error "full_scale_charge: the response folds over at $q pC"
        }
        if {$out >= $swing} {
            set high $q
            break
        }
        set low $q
        set last $out
    }
    if {$high > $low + $step} {
        error "full_scale_charge: the response never reaches $swing V"
    }
    for {set k 0} {$k < 60} {incr k} {
        set q [expr {($low + $high) / 2}]
        set x [expr {$gain * $q + $k2 * $q ** 2 + $k3 * $q ** 3}]
        if {$x * (1 + $m2 * $x + $m3 * $x ** 2) < $swing} {
            set low $q
        } else {
            set high $q
        }
    }
    return [expr {($low + $high) / 2}]
}

# the parameter file of the model, "name value" a line, names in the given order
proc fit::write_params {path names values {comment ""}} {
    set text ""
    foreach line [split $comment \n] {
        if {$line ne ""} {
            append text "# $line\n"
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "write_params: no value for $name"
        }
        set value [fit::number [dict get $values $name] $name]
        append text [format "%-28s %.9g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fit::read_params {path names} {
    if {![file readable $path]} {
        error "no parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || [lsearch -exact $names [lindex $line 0]] < 0} {
            error "$path: cannot read '$line'"
        }
        dict set values [lindex $line 0] [fit::number [lindex $line 1] [lindex $line 0]]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}
