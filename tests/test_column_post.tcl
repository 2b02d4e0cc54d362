set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts column_post.tcl]
set work [file join $root build tests column_post]
file delete -force $work
file mkdir $work

proc run_post {folder reads} {
    global script env
    set env(SIGNOFF_VDD) 1.8
    set status [catch {exec tclsh $script $folder $reads 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

# SYNTHETIC RUN
# Period 8 ns, clk rising at 2, 10, 18 ... ns with 0.1 ns edges. Each read
# is {edge q_after swing_mv}: at edge + 1.0 sae rises (0.02 ns edge) while
# bl - blb equals swing_mv, and q takes q_after at edge + 2.0. sel is
# sel_level throughout.
proc write_case {folder reads sel_level} {
    file mkdir $folder
    set names {time clk q bl blb sae sel}
    set channel [open [file join $folder column_wave.txt] w]
    puts $channel [join $names " "]
    set stop [expr {[lindex $reads end 0] + 8.0}]
    set q 0.0
    for {set step 0} {$step * 0.01 <= $stop} {incr step} {
        set t [expr {$step * 0.01}]
        set phase [expr {fmod($t + 6.0, 8.0)}]
        set clock [expr {$phase < 0.1 ? 18.0 * $phase : ($phase < 4.0 ? 1.8 : ($phase < 4.1 ? 18.0 * (4.1 - $phase) : 0.0))}]
        set sense 0.0
        set bitline 1.8
        set complement 1.8
        foreach read $reads {
            lassign $read edge after swing
            if {$t >= $edge + 2.0} { set q [expr {$after ? 1.8 : 0.0}] }
            if {$t >= $edge && $t < $edge + 3.0} {
                set ramp [expr {($t - $edge) / 1.0 * $swing * 1e-3}]
                if {$t > $edge + 1.0} { set ramp [expr {$swing * 1e-3}] }
                if {$after} { set complement [expr {1.8 - $ramp}] } else { set bitline [expr {1.8 - $ramp}] }
                set rise [expr {($t - $edge - 1.0) / 0.02}]
                set sense [expr {$rise <= 0 ? 0.0 : ($rise >= 1 ? 1.8 : 1.8 * $rise)}]
            }
        }
        puts $channel [join [list [format %.6e [expr {$t * 1e-9}]] $clock $q $bitline $complement $sense $sel_level] " "]
    }
    close $channel
}

proc write_reads {path lines} {
    set channel [open $path w]
    puts $channel "period 8.00"
    foreach line $lines { puts $channel $line }
    close $channel
}

set list [file join $work reads.txt]
write_reads $list {
    "read 10.00 0 1" "read 26.00 1 1" "read 34.00 0 0" "read 42.00 1 0" "read 50.00 0 2"
}

# KNOWN ANSWER
# swings 80 and 90 mV at tap1, then 250, 180 and 220 mV: smallest 180 and 80
write_case [file join $work good] {{10 0 80} {26 1 90} {34 0 250} {42 1 180} {50 0 220}} 1.8
lassign [run_post [file join $work good] $list] status figures
check "good run exits 0" [expr {$status == 0}]
check "no failures" [near $figures read_failures 0 0]
check "small amplifier kept" [near $figures small_selected 1 0]
check "smallest read swing" [near $figures min_tap2_swing_mv 180 2]
check "smallest calibration swing" [near $figures min_tap1_swing_mv 80 2]

# the smallest swing first instead of in the middle
write_case [file join $work order] {{10 0 90} {26 1 80} {34 0 180} {42 1 250} {50 0 220}} 1.8
lassign [run_post [file join $work order] $list] status figures
check "smallest read swing other order" [near $figures min_tap2_swing_mv 180 2]
check "smallest calibration swing other order" [near $figures min_tap1_swing_mv 80 2]

# MISSES
write_case [file join $work wrong] {{10 0 80} {26 1 90} {34 1 250} {42 1 180} {50 1 220}} 1.8
lassign [run_post [file join $work wrong] $list] status figures
check "two wrong reads" [near $figures read_failures 2 0]

# a calibration read went wrong, yet the small amplifier was kept
write_case [file join $work rule] {{10 1 80} {26 1 90} {34 0 250} {42 1 180} {50 0 220}} 1.8
lassign [run_post [file join $work rule] $list] status figures
check "select against the rule" [expr {[near $figures selection_errors 1 0] && [near $figures read_failures 1 0]}]

write_case [file join $work large] {{10 1 80} {26 1 90} {34 0 250} {42 1 180} {50 0 220}} 0.0
lassign [run_post [file join $work large] $list] status figures
check "large amplifier after a failed calibration" [expr {[near $figures small_selected 0 0] && [near $figures read_failures 0 0]}]

# BROKEN INPUTS
file mkdir [file join $work missing]
lassign [run_post [file join $work missing] $list] status figures
check "missing waveform fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]

set garbled [file join $work garbled_reads.txt]
write_reads $garbled {"read 10.00 0 1" "read 26.00 x 1" "read 34.00 0 0"}
lassign [run_post [file join $work good] $garbled] status figures
check "garbled read list fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]

set short [file join $work short_reads.txt]
write_reads $short {"read 10.00 0 1" "read 34.00 0 0"}
lassign [run_post [file join $work good] $short] status figures
check "read list with one calibration read fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]

file mkdir [file join $work nosae]
set channel [open [file join $work good column_wave.txt] r]
set text [read $channel]
close $channel
set channel [open [file join $work nosae column_wave.txt] w]
puts -nonewline $channel [string map {" sae " " sense "} $text]
close $channel
lassign [run_post [file join $work nosae] $list] status figures
check "waveform without sae fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]

# READ LIST BY OPTION
# as the sweep configuration passes it, with the run folder from SIGNOFF_DIR
proc run_option {folder args} {
    global script env
    set env(SIGNOFF_VDD) 1.8
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR)
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}
lassign [run_option [file join $work wrong] -reads $list] status figures
check "read list given by -reads" [expr {$status == 0 && [near $figures read_failures 2 0]}]
lassign [run_option [file join $work good] -reads [file join $work no_such_reads.txt]] status figures
check "missing -reads list fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]
lassign [run_option [file join $work good] -reads] status figures
check "-reads without a path fails" [expr {$status != 0 && ![dict exists $figures read_failures]}]

finish
