# Reads macro_schedule.txt (from the bench's Verilog) and macro_wave.txt (wrdata
# with wr_singlescale and wr_vecnames) in $SIGNOFF_DIR and prints the macro figures.
#
# usage: tclsh scripts/macro_post.tcl ?run_folder?

source [file join [file dirname [info script]] wave.tcl]
set wave::program macro_post

namespace eval macro_post {
    namespace import ::wave::*
}

proc macro_post::fail {message} { wave::fail $message }

# SCHEDULE
proc macro_post::read_schedule {path} {
    set text [read_text $path "schedule"]

    set schedule [dict create ops {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        switch -- $kind {
            period {
                check_numbers [lrange $fields 1 end] 1 $line
                dict set schedule period [lindex $fields 1]
            }
            ready {
                if {[llength $fields] != 4} { fail "bad line '$line'" }
                check_numbers [lindex $fields 1] 1 $line
                dict set schedule ready_time [lindex $fields 1]
                dict set schedule sel [hex16 [lindex $fields 2] $line]
                dict set schedule sel_expected [hex16 [lindex $fields 3] $line]
            }
            read - write {
                if {[llength $fields] != 4} { fail "bad line '$line'" }
                check_numbers [lindex $fields 1] 1 $line
                dict lappend schedule ops [list $kind [lindex $fields 1] \
                    [hex16 [lindex $fields 2] $line] [hex16 [lindex $fields 3] $line]]
            }
            end {
                check_numbers [lrange $fields 1 end] 1 $line
                dict set schedule end_time [lindex $fields 1]
            }
            stop {
                check_numbers [lrange $fields 1 end] 1 $line
                dict set schedule stop_time [lindex $fields 1]
            }
            default { fail "bad line '$line'" }
        }
    }
    foreach key {period ready_time sel end_time} {
        if {![dict exists $schedule $key]} { fail "schedule has no '$key' line" }
    }
    if {[llength [dict get $schedule ops]] == 0} { fail "schedule has no access" }
    return $schedule
}

proc macro_post::check_numbers {values count line} {
    if {[llength $values] != $count} { fail "bad line '$line'" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "bad number in '$line'" }
    }
}

# A sel of x or z (the controller never set it) is a failure, not a number.
proc macro_post::hex16 {text line} {
    if {![regexp {^[0-9a-fA-F]{1,4}$} $text]} { fail "bad word '$text' in '$line'" }
    return [expr {"0x$text" + 0}]
}

proc macro_post::popcount {word} {
    set count 0
    for {set bit 0} {$bit < 16} {incr bit} {
        incr count [expr {($word >> $bit) & 1}]
    }
    return $count
}

# FIGURES
proc macro_post::figures {schedule wave vdd} {
    set level [expr {$vdd / 2.0}]
    set times [column $wave time]
    set clock [column $wave clk]
    set supply [column $wave isupply]
    set period [dict get $schedule period]
    set has_fire [dict exists $wave sael0]

    set sel [dict get $schedule sel]
    set sel_errors [popcount [expr {$sel ^ [dict get $schedule sel_expected]}]]

    set data_errors 0
    set fire_errors 0
    set access_worst ""
    set energies {}
    set reads 0
    foreach op [dict get $schedule ops] {
        lassign $op kind t_edge address value
        set t_next [expr {$t_edge + $period}]

        # clock edge at the macro pin, the start of the access
        set t_clock [first_rising $times $clock $level [expr {$t_edge - 0.5 * $period}] $t_next]
        if {$t_clock eq ""} { fail "no rising clk near $t_edge ns" }
        set t_stop [expr {$t_clock + $period}]
        if {[index_at $times $t_stop] < 0} { fail "waveform ends before $t_stop ns" }

        if {$kind ne "read"} continue
        incr reads

        # q just before the next edge against the expected word
        set t_sample [expr {$t_stop - 0.05 * $period}]
        for {set bit 0} {$bit < 16} {incr bit} {
            set q [column $wave q$bit]
            set expected [expr {($value >> $bit) & 1}]
            set seen [expr {[value_at $times $q $t_sample] > $level}]
            if {$seen != $expected} { incr data_errors }
            set toggles [crossings $times $q $level $t_clock $t_sample]
            if {[llength $toggles] > 0} {
                set access [expr {[lindex $toggles end 0] - $t_clock}]
                if {$access_worst eq "" || $access > $access_worst} { set access_worst $access }
            }
            if {$has_fire} {
                set fire [column $wave sael$bit]
                set fired [expr {[llength [crossings $times $fire $level $t_clock $t_sample]] > 0}]
                set large [expr {(($sel >> $bit) & 1) == 0}]
                if {$fired != $large} { incr fire_errors }
            }
        }

        # supply charge over the read's own cycle, A ns to pJ
        set charge [integral $times $supply $t_clock $t_stop]
        lappend energies [expr {$charge * $vdd * 1e3}]
    }

    set result [dict create sel_errors $sel_errors data_errors $data_errors reads $reads]
    if {$has_fire} { dict set result fire_errors $fire_errors }
    dict set result errors [expr {$sel_errors + $data_errors + $fire_errors}]
    if {$access_worst ne ""} { dict set result access_ns $access_worst }
    if {[llength $energies] > 0} {
        set sum 0.0
        foreach energy $energies { set sum [expr {$sum + $energy}] }
        dict set result read_energy_pj [expr {$sum / [llength $energies]}]
    }

    # mean current over the user traffic
    set first [lindex [dict get $schedule ops] 0 1]
    set t_end [dict get $schedule end_time]
    set window [expr {$t_end - $first}]
    dict set result supply_ua [expr {[integral $times $supply $first $t_end] / $window * 1e6}]

    # standby current over the second half of the time after the clock stopped
    if {[dict exists $schedule stop_time]} {
        set t_stop [dict get $schedule stop_time]
        set t_last [lindex $times end]
        if {$t_last - $t_stop < 10.0 * $period} {
            fail "waveform ends [expr {$t_last - $t_stop}] ns after the clock stopped"
        }
        set t_late [expr {$t_stop + 0.5 * ($t_last - $t_stop)}]
        dict set result leakage_na \
            [expr {[integral $times $supply $t_late $t_last] / ($t_last - $t_late) * 1e9}]
    }
    return $result
}

proc macro_post::main {argv} {
    global env
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        fail "no run folder"
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not set"
    }
    set schedule [read_schedule [file join $folder macro_schedule.txt]]
    set wave [read_wave [file join $folder macro_wave.txt]]
    print_figures [figures $schedule $wave $env(SIGNOFF_VDD)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    macro_post::main $argv
}
