set cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases]
source [file join [file dirname [file normalize [info script]]] checks.tcl]

# Final bisection step: 200 mV over 2^12
set step [expr {200.0 / 4096}]

proc figures {name} {
    global cases
    set deck sa_offset_$name.sp
    if {![file exists [file join $cases $deck]]} {
        error "missing case $deck"
    }
    set here [pwd]
    cd $cases
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+) = ([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc near {result key expected} {
    global step
    if {![dict exists $result $key]} {
        return 0
    }
    return [expr {abs([dict get $result $key] - $expected) <= $step}]
}

proc none {result} {
    return [expr {![dict exists $result large_offset_mv]
                  && ![dict exists $result small_offset_mv]}]
}

# KNOWN ANSWERS
set result [figures ideal]
check "ideal large +20 mV" [near $result large_offset_mv 20.0]
check "ideal small -20 mV" [near $result small_offset_mv -20.0]
set result [figures skewed]
check "skewed large -35 mV" [near $result large_offset_mv -35.0]
check "skewed small +12.5 mV" [near $result small_offset_mv 12.5]

# REFUSED PATHS
check "stuck decision gives no offset" [none [figures stuck]]
check "swapped outputs give no offset" [none [figures swapped]]
check "mid-rail q gives no offset" [none [figures midrail]]
check "threshold at bracket end gives no offset" [none [figures edge]]
check "missing q gives no offset" [none [figures noq]]
check "missing deck fails" [catch {figures nodeck}]

finish
