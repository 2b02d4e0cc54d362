# Largest square in each lobe of the read butterfly written by benches/cell_snm.sp.
#
# butterfly_q.data holds qb against a forced q, butterfly_qb.data holds q
# against a forced qb, each as two columns from wrdata. In the plane
# (x = q, y = qb) both curves fall monotonically, so every line x - y = c
# meets each of them once, and the side of the largest square on that line
# is the x distance between the two crossings.

proc fail {message} {
    puts stderr "snm: $message"
    exit 1
}

# READ ONE CURVE
proc read_curve {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} {
            fail "$path: expected two columns in '$line'"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                fail "$path: not a number in '$line'"
            }
        }
        lappend points $fields
    }
    if {[llength $points] < 10} {
        fail "$path: only [llength $points] points"
    }
    return $points
}

# CURVE AS X AGAINST C
# Returns a list of {c x} pairs sorted by c, after checking that c moves
# strictly one way along the sweep.
proc along_diagonal {points swap} {
    set pairs {}
    foreach point $points {
        lassign $point forced measured
        if {$swap} {
            set x $measured
            set y $forced
        } else {
            set x $forced
            set y $measured
        }
        lappend pairs [list [expr {$x - $y}] $x]
    }
    set direction 0
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        set step [expr {[lindex $pairs $i 0] - [lindex $pairs $i-1 0]}]
        set sign [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
        if {$sign == 0 || ($direction != 0 && $sign != $direction)} {
            return -code error "curve is not monotonic near point $i"
        }
        set direction $sign
    }
    if {$direction < 0} {
        set pairs [lreverse $pairs]
    }
    return $pairs
}

proc interpolate {pairs c} {
    set low 0
    set high [expr {[llength $pairs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $c} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $pairs $low] c0 x0
    lassign [lindex $pairs $high] c1 x1
    return [expr {$x0 + ($x1 - $x0) * ($c - $c0) / ($c1 - $c0)}]
}

# LOBES
# Returns {lobe1 lobe2} in volts, lobe1 being the one at lower c (q low).
proc lobes {points_q points_qb} {
    set curve_a [along_diagonal $points_q 0]
    set curve_b [along_diagonal $points_qb 1]
    set start [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set end [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    if {$start >= $end} {
        return -code error "curves do not overlap"
    }

    set grid {}
    foreach pair [concat $curve_a $curve_b] {
        set c [lindex $pair 0]
        if {$c >= $start && $c <= $end} {
            lappend grid $c
        }
    }

    set positive 0.0
    set negative 0.0
    foreach c [lsort -real -unique $grid] {
        set gap [expr {[interpolate $curve_b $c] - [interpolate $curve_a $c]}]
        if {$gap > $positive} {
            set positive $gap
            set positive_at $c
        }
        if {-$gap > $negative} {
            set negative [expr {-$gap}]
            set negative_at $c
        }
    }

    # A lobe under 1 mV is taken as none, so solver noise where the curves
    # touch cannot pass for a second stable state.
    if {$positive < 1e-3 || $negative < 1e-3} {
        return -code error "curves do not form two lobes"
    }
    if {$negative_at < $positive_at} {
        return [list $negative $positive]
    }
    return [list $positive $negative]
}

# MAIN
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set points_q [read_curve [file join $env(SIGNOFF_DIR) butterfly_q.data]]
set points_qb [read_curve [file join $env(SIGNOFF_DIR) butterfly_qb.data]]
if {[catch {lobes $points_q $points_qb} result]} {
    fail $result
}
lassign $result lobe1 lobe2
puts [format "snm_lobe1_mv = %.2f" [expr {1000.0 * $lobe1}]]
puts [format "snm_lobe2_mv = %.2f" [expr {1000.0 * $lobe2}]]
puts [format "read_snm_mv = %.2f" [expr {1000.0 * min($lobe1, $lobe2)}]]
