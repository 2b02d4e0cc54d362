set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts plot_figures.tcl]
set tree [file join $root tests cases plot_tree]

# run in a child tclsh, because a miss exits
proc run {body} {
    global script
    set program "source {$script}\n$body"
    set status [catch {exec tclsh << $program 2>@1} output]
    return [list $status [string trim $output]]
}

# KNOWN ANSWERS
lassign [run "puts \[corner_figures {$tree} macro post.log {read_energy_pj access_ns}\]"] status output
check "macro logs read" [expr {$status == 0}]
check "ss_cold energy" [expr {$status == 0 && [dict get $output ss_cold read_energy_pj] == 12.25}]
check "sf_hot access" [expr {$status == 0 && [dict get $output sf_hot access_ns] == 5.5}]

lassign [run "puts \[corner_figures {$tree} taps run.log {tap1_swing_mv tap2_swing_mv}\]"] status output
check "fs_cold tap1 is not the raw tap1 meas" [expr {$status == 0 && [dict get $output fs_cold tap1_swing_mv] == 40}]
check "fs_cold tap2" [expr {$status == 0 && [dict get $output fs_cold tap2_swing_mv] == 140}]

lassign [run "puts \[sample_figures {$tree} sa_offset tt {large_offset_mv small_offset_mv}\]"] status output
check "three samples in order" [expr {$status == 0 && [llength $output] == 3
    && [dict get [lindex $output 2] large_offset_mv] == -3.5
    && [dict get [lindex $output 0] small_offset_mv] == 10}]

# SCALE
lassign [run {puts [scale 5 0 10 250 50]}] status output
check "mid value mid pixel" [expr {$status == 0 && abs($output - 150) < 1e-9}]
lassign [run {puts [scale 7.5 0 10 250 50]}] status output
check "higher value higher on the page" [expr {$status == 0 && abs($output - 100) < 1e-9}]
lassign [run {puts [scale -5 -10 0 250 50]}] status output
check "negative range" [expr {$status == 0 && abs($output - 150) < 1e-9}]
lassign [run {puts [axis_range {-46.1 10.8}]}] status output
check "offset range holds both ends" [expr {$status == 0 && [lindex $output 0] <= -46.1 && [lindex $output 1] >= 10.8}]
lassign [run {puts [axis_range {8.8 14.1}]}] status output
check "positive range starts at zero" [expr {$status == 0 && [lindex $output 0] == 0 && [lindex $output 1] >= 14.1}]

# MISSES
set scratch [file join [pwd] build plot_figures_cases]
file delete -force $scratch
file mkdir $scratch

proc mutated {name edit} {
    global tree scratch
    set copy [file join $scratch $name]
    file copy $tree $copy
    uplevel 1 [list set copy $copy]
    uplevel 1 $edit
    return $copy
}

set copy [mutated missing_corner {file delete -force [file join $copy macro fs_cold]}]
lassign [run "corner_figures {$copy} macro post.log {read_energy_pj access_ns}"] status output
check "missing corner fails" [expr {$status != 0}]

proc put {path mode text} {
    set channel [open $path $mode]
    puts $channel $text
    close $channel
}

set copy [mutated garbled {put [file join $copy taps tt run.log] w "tap1_swing_mv = 3x9\ntap2_swing_mv = 180"}]
lassign [run "corner_figures {$copy} taps run.log {tap1_swing_mv tap2_swing_mv}"] status output
check "garbled value fails" [expr {$status != 0}]

set copy [mutated twice {put [file join $copy macro tt post.log] a "read_energy_pj = 4.0"}]
lassign [run "corner_figures {$copy} macro post.log {read_energy_pj access_ns}"] status output
check "a figure printed twice fails" [expr {$status != 0}]

set copy [mutated gap {file delete -force [file join $copy sa_offset tt_sample_2]}]
lassign [run "sample_figures {$copy} sa_offset tt {large_offset_mv small_offset_mv}"] status output
check "a missing sample fails" [expr {$status != 0}]

set copy [mutated no_samples {file delete -force [file join $copy sa_offset]}]
lassign [run "sample_figures {$copy} sa_offset tt {large_offset_mv small_offset_mv}"] status output
check "no samples fails" [expr {$status != 0}]

lassign [run {scale 1 5 5 0 100}] status output
check "empty range fails" [expr {$status != 0}]

file delete -force $scratch
finish
