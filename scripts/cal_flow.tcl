package require json
source [file join [file dirname [info script]] wave.tcl]
set wave::program cal_flow
namespace import wave::read_text
proc fail {message} { wave::fail $message }

set root [file dirname [file dirname [file normalize [info script]]]]
set design cupsenseram_cal
set platform sky130hd

# A count from the last line that matches; the flow repeats these lines
# after each repair pass, and only the last one describes the layout.
proc last_count {text pattern what} {
    set counts [regexp -all -inline -line -- $pattern $text]
    if {[llength $counts] == 0} { fail "no $what line" }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} { fail "unparsed $what: $count" }
    return [scan $count %d]
}

proc metric {metrics key} {
    if {![dict exists $metrics $key]} { fail "metric $key missing" }
    set value [dict get $metrics $key]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "unparsed metric $key: $value"
    }
    return $value
}

# FIGURES FROM THE FLOW
proc flow_figures {route_log report_log metrics_file sdc_file} {
    set route [read_text $route_log "flow file"]
    set report [read_text $report_log "flow file"]
    set sdc [read_text $sdc_file "flow file"]
    if {[catch {json::json2dict [read_text $metrics_file "flow file"]} metrics]} {
        fail "unparsed $metrics_file"
    }

    # corners and derate that the slack is taken with
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib\$" $report]} {
            fail "the final report read no $corner Liberty"
        }
    }
    if {![regexp -line {^set_timing_derate -early ([0-9.]+)$} $sdc -> early] || $early > 0.95} {
        fail "no 5% early derate in $sdc_file"
    }
    if {![regexp -line {^set_timing_derate -late ([0-9.]+)$} $sdc -> late] || $late < 1.05} {
        fail "no 5% late derate in $sdc_file"
    }

    set errors [metric $metrics finish__flow__errors__count]
    if {$errors != 0} { fail "the flow logged $errors errors" }

    set figures [dict create]
    dict set figures route_violations \
        [last_count $route {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} "detailed-route violation"]
    dict set figures antenna_violations \
        [last_count $route {\[INFO ANT-0002\] Found (\S+) net violations\.$} "antenna"]
    dict set figures setup_slack_ns [metric $metrics finish__timing__setup__ws]
    dict set figures hold_slack_ns [metric $metrics finish__timing__hold__ws]
    dict set figures die_area_um2 [metric $metrics finish__design__die__area]
    set cells [metric $metrics finish__design__instance__count]
    if {![string is digit -strict $cells]} { fail "unparsed cell count $cells" }
    dict set figures cells $cells
    return $figures
}

proc print_figures {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# PARSE ONLY
# tclsh scripts/cal_flow.tcl --parse FOLDER reads the four files from one folder.
if {[lindex $argv 0] eq "--parse"} {
    if {[llength $argv] != 2} { fail "usage: cal_flow.tcl --parse FOLDER" }
    set folder [lindex $argv 1]
    print_figures [flow_figures [file join $folder 5_2_route.log] [file join $folder 6_report.log] \
        [file join $folder 6_report.json] [file join $folder 6_final.sdc]]
    exit 0
}

# FLOW RUN
if {[llength $argv] == 1} {
    set out [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: cal_flow.tcl \[OUT_FOLDER\] (or set SIGNOFF_DIR)"
}
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "no flow under FLOW_HOME"
}

set work [file join $out flow]
file delete -force $work
file mkdir $work

# The flow's make must not join a calling make's job server. KLayout and
# the flow's image step keep their settings in the run folder, not in the
# home folder or /tmp.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
set env(KLAYOUT_HOME) [file join $work klayout]
set env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $env(KLAYOUT_HOME) $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700

set log [file join $work flow.log]
cd $work
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow $design config.mk] WORK_HOME=$work NUM_CORES=1 \
        finish >& $log
} message]
if {$status} {
    puts stderr [exec tail -n 40 $log]
    fail "flow failed, log in $log"
}

set stage [file join $platform $design base]
print_figures [flow_figures \
    [file join $work logs $stage 5_2_route.log] [file join $work logs $stage 6_report.log] \
    [file join $work logs $stage 6_report.json] [file join $work results $stage 6_final.sdc]]
