# Reads the column bench's column_wave.txt in $SIGNOFF_DIR against its read list
# and prints read_failures, small_selected and the smallest bitline swings.
#
# usage: tclsh scripts/column_post.tcl ?-reads reads.txt? ?run_folder? ?reads.txt?

source [file join [file dirname [info script]] wave.tcl]
set wave::program column_post

namespace eval column_post {
    namespace import ::wave::*
}

proc column_post::fail {message} { wave::fail $message }

# READ LIST
# period P, then one line a read: read EDGE_NS EXPECTED PHASE
# (phase 1 calibration at tap1, 0 selected amplifier, 2 large amplifier forced)
proc column_post::read_list {path} {
    set text [read_text $path "read list"]
    set period ""
    set reads {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        switch -- [lindex $fields 0] {
            period {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    fail "bad line '$line'"
                }
                set period [lindex $fields 1]
            }
            read {
                lassign $fields - edge expected phase
                if {[llength $fields] != 4 || ![string is double -strict $edge]
                    || $expected ni {0 1} || $phase ni {0 1 2}} {
                    fail "bad line '$line'"
                }
                lappend reads [list $edge $expected $phase]
            }
            default { fail "bad line '$line'" }
        }
    }
    if {$period eq ""} { fail "read list has no period" }
    set phases {}
    foreach read $reads { dict incr phases [lindex $read 2] }
    if {![dict exists $phases 1] || [dict get $phases 1] != 2} { fail "read list needs two calibration reads" }
    if {![dict exists $phases 0]} { fail "read list has no selected-amplifier read" }
    return [list $period $reads]
}

proc column_post::figures {period reads wave vdd} {
    set level [expr {$vdd / 2.0}]
    set times [column $wave time]
    set clock [column $wave clk]
    set q [column $wave q]
    set bitline [column $wave bl]
    set complement [column $wave blb]
    set sense [column $wave sae]
    set select [column $wave sel]

    set calibration_right 1
    set failures 0
    set kept ""
    set swing_read ""
    set swing_calibration ""
    foreach read $reads {
        lassign $read edge expected phase
        set t_clock [first_rising $times $clock $level [expr {$edge - 0.5 * $period}] [expr {$edge + 0.5 * $period}]]
        if {$t_clock eq ""} { fail "no rising clk near $edge ns" }
        set t_sample [expr {$t_clock + 0.95 * $period}]
        set right [expr {([value_at $times $q $t_sample] > $level) == $expected}]

        # bitline difference when sae crosses half supply
        set fired [first_rising $times $sense $level $t_clock $t_sample]
        if {$fired eq ""} { fail "sae never rose in the read at $edge ns" }
        set swing [expr {abs([value_at $times $bitline $fired] - [value_at $times $complement $fired]) * 1e3}]

        if {$phase == 1} {
            if {!$right} { set calibration_right 0 }
            if {$swing_calibration eq "" || $swing < $swing_calibration} { set swing_calibration $swing }
            continue
        }
        if {!$right} { incr failures }
        if {$swing_read eq "" || $swing < $swing_read} { set swing_read $swing }
        if {$phase == 0} {
            set small [expr {[value_at $times $select $t_clock] > $level}]
            if {$kept eq ""} { set kept $small }
            if {$small != $kept} { fail "sel moved between selected-amplifier reads" }
        }
    }

    # a select that breaks the calibration rule is a failure of the column
    set rule_errors [expr {$kept != $calibration_right}]
    return [dict create \
        read_failures [expr {$failures + $rule_errors}] \
        selection_errors $rule_errors \
        small_selected $kept \
        min_tap2_swing_mv $swing_read \
        min_tap1_swing_mv $swing_calibration]
}

proc column_post::main {argv} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set usage "usage: column_post.tcl ?-reads reads.txt? ?run_folder? ?reads.txt?"
    set list_path [file join $root benches column_reads.txt]
    if {[lindex $argv 0] eq "-reads"} {
        if {[llength $argv] < 2} { fail $usage }
        set list_path [lindex $argv 1]
        if {[file pathtype $list_path] eq "relative"} { set list_path [file join $root $list_path] }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] > 2} { fail $usage }
    if {[llength $argv] >= 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        fail "no run folder"
    }
    if {[llength $argv] == 2} { set list_path [lindex $argv 1] }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not set"
    }
    lassign [read_list $list_path] period reads
    set wave [read_wave [file join $folder column_wave.txt]]
    print_figures [figures $period $reads $wave $env(SIGNOFF_VDD)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    column_post::main $argv
}
