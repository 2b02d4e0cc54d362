# Waveform reading and measuring shared by the post scripts. A waveform is
# wrdata output with wr_singlescale and wr_vecnames, times converted to ns.

namespace eval wave {
    namespace export read_text read_wave column index_at value_at crossings first_rising integral print_figures
    variable program wave
}

proc wave::fail {message} {
    variable program
    puts stderr "$program: $message"
    exit 1
}

# Whole text of a file, failing with WHAT in the message when it can't be read.
proc wave::read_text {path what} {
    if {![file readable $path]} { fail "no $what $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc wave::read_wave {path} {
    if {![file readable $path]} { fail "no waveform $path" }
    set channel [open $path r]
    gets $channel header
    set names {}
    foreach name [regexp -all -inline {\S+} $header] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        fail "waveform header '$header' does not start with time"
    }
    set columns [llength $names]
    foreach name $names { set data($name) {} }
    set rows 0
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            close $channel
            fail "waveform row [expr {$rows + 1}] has [llength $fields] fields, not $columns"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                fail "waveform row [expr {$rows + 1}] has '$value'"
            }
            lappend data($name) $value
        }
        incr rows
    }
    close $channel
    if {$rows < 2} { fail "waveform has $rows rows" }
    set time_ns {}
    foreach t $data(time) { lappend time_ns [expr {$t * 1e9}] }
    set data(time) $time_ns
    return [array get data]
}

proc wave::column {wave name} {
    if {![dict exists $wave $name]} { fail "waveform has no column '$name'" }
    return [dict get $wave $name]
}

# first index whose time is at or after t
proc wave::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return 0 }
    if {$t > [lindex $times $high]} { return -1 }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} { set low $middle } else { set high $middle }
    }
    return $high
}

proc wave::value_at {times values t} {
    set i [index_at $times $t]
    if {$i < 0} { fail "time $t ns is past the end of the waveform" }
    if {$i == 0} { return [lindex $values 0] }
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Crossings of level between t_from and t_to, as {time direction} with direction 1 rising.
proc wave::crossings {times values level t_from t_to} {
    set result {}
    set start [index_at $times $t_from]
    if {$start < 1} { set start 1 }
    set count [llength $times]
    for {set i $start} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 > $t_to} break
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $t_from && $t <= $t_to} {
                lappend result [list $t [expr {$v1 > $v0}]]
            }
        }
    }
    return $result
}

proc wave::integral {times values t_from t_to} {
    set i [index_at $times $t_from]
    set j [index_at $times $t_to]
    if {$i < 0 || $j < 0} { fail "window $t_from to $t_to ns is past the end of the waveform" }
    set total 0.0
    set t_last $t_from
    set v_last [value_at $times $values $t_from]
    for {set k $i} {$k < $j} {incr k} {
        set t [lindex $times $k]
        if {$t <= $t_last} continue
        set v [lindex $values $k]
        set total [expr {$total + 0.5 * ($v + $v_last) * ($t - $t_last)}]
        set t_last $t
        set v_last $v
    }
    set v_end [value_at $times $values $t_to]
    set total [expr {$total + 0.5 * ($v_end + $v_last) * ($t_to - $t_last)}]
    return $total
}

# time of the first rising crossing of level between t_from and t_to, or ""
proc wave::first_rising {times values level t_from t_to} {
    foreach crossing [crossings $times $values $level $t_from $t_to] {
        if {[lindex $crossing 1]} { return [lindex $crossing 0] }
    }
    return ""
}

# one "name = value" line a figure, counts as integers
proc wave::print_figures {figures} {
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4g" $name $value]
        }
    }
}
