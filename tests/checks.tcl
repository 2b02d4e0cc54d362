# Counting checks shared by the tests of the measurement scripts.
# A test sources this file, calls check for each case and ends with finish,
# which prints 'N passed, N failed' and exits non-zero on any failure.

set passed 0
set failed 0

# check LABEL CONDITION: CONDITION is a value or a braced expression,
# evaluated in the caller's scope.
proc check {label condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $label"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
