set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts macro_post.tcl]
set work [file join $root build tests macro_post]
file delete -force $work
file mkdir $work

proc run_post {folder} {
    global script env
    set env(SIGNOFF_VDD) 1.8
    set status [catch {exec tclsh $script $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

# SYNTHETIC RUN
# Period 20 ns, clk rising at 10, 30, 50 ... ns with 0.1 ns edges. Each read
# lists {edge_ns data access_ns current_ma}: every q bit moves to data at
# edge + access, and the supply draws current_ma from edge + 0.5 for 1 ns.
proc write_case {folder reads options} {
    file mkdir $folder
    set period 20.0
    set sel [dict get $options sel]
    set channel [open [file join $folder macro_schedule.txt] w]
    puts $channel "period 20.0000"
    puts $channel [format "ready 5.0000 %04x %04x" $sel [dict get $options sel_expected]]
    puts $channel "write 10.0000 3 1234"
    foreach read $reads {
        lassign $read edge data
        set expected [expr {[dict exists $options expected] ? [dict get $options expected] : $data}]
        puts $channel [format "read %.4f 3 %04x" $edge $expected]
    }
    set last [lindex $reads end 0]
    puts $channel [format "end %.4f" [expr {$last + $period}]]
    if {[dict exists $options stop]} { puts $channel [format "stop %.4f" [dict get $options stop]] }
    close $channel

    set names {time clk}
    for {set bit 0} {$bit < 16} {incr bit} { lappend names q$bit }
    lappend names isupply
    if {[dict get $options fire]} {
        for {set bit 0} {$bit < 16} {incr bit} { lappend names sael$bit }
    }
    set channel [open [file join $folder macro_wave.txt] w]
    puts $channel [join $names " "]
    set word 0
    set stop [expr {[dict exists $options stop] ? [dict get $options stop] + 400.0 : $last + $period + 10.0}]
    for {set step 0} {$step * 0.05 <= $stop} {incr step} {
        set t [expr {$step * 0.05}]
        set phase [expr {fmod($t + 10.0, $period)}]
        set clock [expr {$phase < 0.1 ? 1.8 * $phase / 0.1 : ($phase < 10.0 ? 1.8 : ($phase < 10.1 ? 1.8 * (10.1 - $phase) / 0.1 : 0.0))}]
        set current 1e-9
        if {[dict exists $options late] && $t >= [dict get $options late]} { set current 3e-9 }
        set fire 0
        foreach read $reads {
            lassign $read edge data access current_ma
            if {$t >= $edge + $access} { set word $data }
            if {$t >= $edge + 0.5 && $t < $edge + 1.5} { set current [expr {$current_ma * 1e-3}] }
            if {$t >= $edge + 0.5 && $t < $edge + 1.5} { set fire 1 }
        }
        set row [list [format %.6e [expr {$t * 1e-9}]] $clock]
        for {set bit 0} {$bit < 16} {incr bit} { lappend row [expr {(($word >> $bit) & 1) ? 1.8 : 0.0}] }
        lappend row $current
        if {[dict get $options fire]} {
            set fired [dict get $options fired]
            for {set bit 0} {$bit < 16} {incr bit} {
                lappend row [expr {($fire && (($fired >> $bit) & 1)) ? 1.8 : 0.0}]
            }
        }
        puts $channel [join $row " "]
    }
    close $channel
}

set good [dict create sel 0xef73 sel_expected 0xef73 fire 1 fired 0x108c]

# KNOWN ANSWER
# access 3.0 then 4.5 ns, 1 mA and 2 mA for 1 ns at 1.8 V: 1.8 and 3.6 pJ.
# Measured from the clk pin at vdd/2 (0.05 ns into its edge) to the q step,
# which the 0.05 ns samples place 0.025 ns early, so 4.5 reads as 4.425.
write_case [file join $work good] {{50.0 0xaaaa 3.0 1.0} {70.0 0x5555 4.5 2.0}} $good
lassign [run_post [file join $work good]] status figures output
check "good run exits 0" [expr {$status == 0}]
check "good run errors" [near $figures errors 0 0]
check "good run reads" [near $figures reads 2 0]
check "access worst of 3.0 and 4.5" [near $figures access_ns 4.425 0.03]
check "read energy mean of 1.8 and 3.6 pJ" [near $figures read_energy_pj 2.7 0.05]

# worst picked in the other order too
write_case [file join $work order] {{50.0 0xaaaa 4.5 2.0} {70.0 0x5555 3.0 1.0}} $good
lassign [run_post [file join $work order]] status figures output
check "access worst of 4.5 and 3.0" [near $figures access_ns 4.425 0.03]
check "read energy other order" [near $figures read_energy_pj 2.7 0.05]

# supply current over the user window from 10 to 90 ns: 3 mA ns / 80 ns
check "supply current" [near $figures supply_ua 37.5 0.6]
check "no leakage without a clock stop" [expr {![dict exists $figures leakage_na]}]

# 1 nA floor, and 3 nA from 150 ns on: the second half after a stop at 90 ns
# (290 to 490 ns) reads 3 nA, while a window taken from the stop would mix both
write_case [file join $work standby] {{50.0 0xaaaa 3.0 1.0} {70.0 0x5555 4.5 2.0}} [dict replace $good stop 90.0 late 150.0]
lassign [run_post [file join $work standby]] status figures output
check "standby leakage late after the stop" [near $figures leakage_na 3.0 0.01]

file mkdir [file join $work shortstop]
write_case [file join $work shortstop] {{50.0 0xaaaa 3.0 1.0}} [dict replace $good stop 90.0]
set channel [open [file join $work shortstop macro_schedule.txt] a]
puts $channel "stop 480.0"
close $channel
lassign [run_post [file join $work shortstop]] status figures output
check "stop too close to the end fails" [expr {$status != 0 && ![dict exists $figures leakage_na]}]

# MISSES
write_case [file join $work select] {{50.0 0xaaaa 3.0 1.0}} [dict replace $good sel 0xf7ce]
lassign [run_post [file join $work select]] status figures output
check "select mismatch counted" [near $figures sel_errors 8 0]

write_case [file join $work data] {{50.0 0xaaaa 3.0 1.0}} [dict replace $good expected 0xaaab]
lassign [run_post [file join $work data]] status figures output
check "one data bit wrong" [near $figures data_errors 1 0]
check "data error in the total" [near $figures errors 1 0]

write_case [file join $work fire] {{50.0 0xaaaa 3.0 1.0}} [dict replace $good fired 0x3108]
lassign [run_post [file join $work fire]] status figures output
# mirrored columns 3, 8, 12, 13 against 2, 3, 7, 12
check "large amplifier fired in mirrored columns" [near $figures fire_errors 4 0]

# A q that settles after the next clock edge is a data error, never a long access.
write_case [file join $work late] {{50.0 0xaaaa 21.0 1.0}} $good
lassign [run_post [file join $work late]] status figures output
check "late q is a data error" [expr {[near $figures data_errors 8 0] && ![dict exists $figures access_ns]}]

# BROKEN INPUTS
file mkdir [file join $work missing]
lassign [run_post [file join $work missing]] status figures output
check "missing files fail" [expr {$status != 0 && ![dict exists $figures errors]}]

write_case [file join $work garbled] {{50.0 0xaaaa 3.0 1.0}} $good
set channel [open [file join $work garbled macro_wave.txt] a]
puts $channel "1.0e-6 1.8 nan"
close $channel
lassign [run_post [file join $work garbled]] status figures output
check "garbled waveform fails" [expr {$status != 0 && ![dict exists $figures errors]}]

file mkdir [file join $work unknown]
file copy -force [file join $work good macro_wave.txt] [file join $work unknown macro_wave.txt]
file copy -force [file join $root tests cases macro_unknown_sel.txt] [file join $work unknown macro_schedule.txt]
lassign [run_post [file join $work unknown]] status figures output
check "unknown select fails" [expr {$status != 0 && ![dict exists $figures errors]}]

file mkdir [file join $work short]
file copy -force [file join $work good macro_schedule.txt] [file join $work short macro_schedule.txt]
set channel [open [file join $work good macro_wave.txt] r]
set lines [lrange [split [read $channel] \n] 0 1200]
close $channel
set channel [open [file join $work short macro_wave.txt] w]
puts $channel [join $lines \n]
close $channel
lassign [run_post [file join $work short]] status figures output
check "waveform that stops early fails" [expr {$status != 0 && ![dict exists $figures errors]}]

finish
