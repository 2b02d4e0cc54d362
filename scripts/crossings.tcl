# Runs each block's shortest bench once at the crossings of the supply and
# temperature ranges, outside CI.
#
# usage: tclsh scripts/crossings.tcl ?output_folder? ?runs_at_once?

set config sweeps/sweeps.toml
set out build/sweeps/crossings

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# One signoff sim; its output is echoed and its figure lines returned. A row
# missed there is recorded, not fatal, but a corner that printed no figure
# line stops the sweep.
proc sim {tag bench corners args} {
    global config out
    set command [list signoff sim $config $bench --corner $corners --out [file join $out $tag] {*}$args]
    puts "== [join $command { }]"
    catch {exec {*}$command 2>@1} output
    puts $output
    set lines [lsearch -all -inline -regexp [split $output \n] "^$bench \[^:\]+: \\w+="]
    foreach corner [split $corners ,] {
        if {[lsearch -regexp $lines "^$bench $corner\[ :\]"] < 0} { fail "$bench at $corner ($tag) printed no figures" }
    }
    return $lines
}

# small_selected from the column line of one corner
proc selected {lines corner} {
    foreach line $lines {
        if {[regexp "^column $corner: .*\\msmall_selected=(\[01\])\\M" $line -> value]} { return $value }
    }
    fail "no small_selected for $corner"
}

proc main {argv} {
    global config out lines
    cd [file dirname [file dirname [file normalize [info script]]]]
    lassign $argv folder jobs
    if {[llength $argv] > 2 || ($jobs ne "" && ![string is integer -strict $jobs])} {
        fail "usage: crossings.tcl ?output_folder? ?runs_at_once?"
    }
    if {$folder ne ""} { set out $folder }
    if {$jobs eq ""} { set jobs 3 }
    file mkdir $out

    # BLOCKS AT THE CROSSINGS
    # slow and cold at both supply ends, fast and hot at low supply, passives
    # against transistors
    set blocks {cell_snm sa_offset taps column}
    foreach bench $blocks {
        set corners ss_cold,ff_rc_high,ss_rc_low
        if {$bench eq "column"} { append corners ,tt_low,tt_high }
        set lines($bench) [sim ${bench}_named $bench $corners --samples 0 -j $jobs]
        sim ${bench}_ss_high $bench ss_cold --at vdd=1.98 --samples 0
        sim ${bench}_ff_low $bench ff_hot --at vdd=1.62 --samples 0
    }

    # CALIBRATION AT ONE END, READS AT THE OTHER
    set low [selected $lines(column) tt_low]
    set high [selected $lines(column) tt_high]
    sim carried_low_to_high column_carried tt_high --at keep_small=$low --samples 0
    sim carried_high_to_low column_carried tt_low --at keep_small=$high --samples 0
    puts "crossings: done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
