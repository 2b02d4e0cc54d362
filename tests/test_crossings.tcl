set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts crossings.tcl]

# selected in a child tclsh, because a miss exits
proc pick {lines corner} {
    global script
    set program "source {$script}; puts \[selected [list $lines] $corner\]"
    set status [catch {exec tclsh << $program 2>@1} output]
    return [list $status [string trim $output]]
}

set low "column tt_low: q_checker=1.2e-05, q_inverse=1.62, read_failures=0, selection_errors=0, small_selected=1, min_tap2_swing_mv=250.1"
set high "column tt_high: q_checker=1.98, q_inverse=1.98, read_failures=1, selection_errors=0, small_selected=0, min_tap2_swing_mv=201.3"

# KNOWN ANSWER, BOTH ORDERS
check "low corner keeps the small amplifier" [expr {[pick [list $low $high] tt_low] eq {0 1}}]
check "high corner drops it" [expr {[pick [list $low $high] tt_high] eq {0 0}}]
check "other order, low" [expr {[pick [list $high $low] tt_low] eq {0 1}}]
check "other order, high" [expr {[pick [list $high $low] tt_high] eq {0 0}}]

# MISSES
lassign [pick [list $low] tt_high] status output
check "corner not run fails" [expr {$status != 0}]
lassign [pick [list [string map {small_selected=1 small_selected=x} $low]] tt_low] status output
check "garbled decision fails" [expr {$status != 0}]
lassign [pick [list "column tt_lowest: small_selected=1"] tt_low] status output
check "a corner whose name only starts alike fails" [expr {$status != 0}]

finish
