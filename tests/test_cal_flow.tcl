set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts cal_flow.tcl]
set cases [file join $root tests cases cal_flow]
set work [file join $root build tests cal_flow]
file delete -force $work
file mkdir $work

# The clean case with one file replaced by a variant (or left out).
proc make_case {name {replace {}} {missing {}}} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    foreach file {5_2_route.log 6_report.log 6_report.json 6_final.sdc} {
        if {$file eq $missing} continue
        file copy [file join $cases clean $file] [file join $folder $file]
    }
    dict for {file variant} $replace {
        file copy -force [file join $cases $variant] [file join $folder $file]
    }
    return $folder
}

proc parse {folder} {
    global script
    set status [catch {exec tclsh $script --parse $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

proc figure_is {figures name expected} {
    if {![dict exists $figures $name]} { return 0 }
    return [expr {abs([dict get $figures $name] - $expected) < 1e-9}]
}

# KNOWN ANSWER
lassign [parse [make_case clean]] status figures
check "clean exits 0" {$status == 0}
check "clean route violations" {[figure_is $figures route_violations 0]}
check "clean antenna violations" {[figure_is $figures antenna_violations 0]}
check "clean setup slack" {[figure_is $figures setup_slack_ns 0.412]}
check "clean hold slack" {[figure_is $figures hold_slack_ns 0.125618]}
check "clean die area" {[figure_is $figures die_area_um2 7883.66]}
check "clean cells" {[figure_is $figures cells 474]}
check "clean prints six figures" {[dict size $figures] == 6}

# LAST PASS WINS, BOTH ORDERS
lassign [parse [make_case route_rising {5_2_route.log route_rising.log}]] status figures
check "route rising exits 0" {$status == 0}
check "route rising takes the last route count" {[figure_is $figures route_violations 3]}
check "route rising takes the last antenna count" {[figure_is $figures antenna_violations 0]}

lassign [parse [make_case antenna_rising {5_2_route.log antenna_rising.log}]] status figures
check "antenna rising exits 0" {$status == 0}
check "antenna rising takes the last route count" {[figure_is $figures route_violations 0]}
check "antenna rising counts nets, not pins" {[figure_is $figures antenna_violations 2]}

# SIGN AND ORDER OF THE SLACKS
lassign [parse [make_case negative {6_report.json negative_setup.json}]] status figures
check "negative setup exits 0" {$status == 0}
check "negative setup keeps its sign" {[figure_is $figures setup_slack_ns -0.35]}
check "hold is not setup" {[figure_is $figures hold_slack_ns 0.0213]}

# MISSING OR GARBLED INPUT
foreach {name replace missing} {
    no_metrics     {}                                 6_report.json
    no_route_log   {}                                 5_2_route.log
    no_report_log  {}                                 6_report.log
    no_sdc         {}                                 6_final.sdc
    route_cut      {5_2_route.log route_truncated.log} {}
    route_garbled  {5_2_route.log route_garbled.log}  {}
    no_hold        {6_report.json no_hold.json}       {}
    nan_hold       {6_report.json nan_hold.json}      {}
    json_cut       {6_report.json truncated.json}     {}
    flow_errors    {6_report.json flow_errors.json}   {}
    slow_only      {6_report.log slow_only.log}       {}
    typical_only   {6_report.log typical_only.log}    {}
    no_derate      {6_final.sdc no_derate.sdc}        {}
    small_early    {6_final.sdc small_early_derate.sdc} {}
    small_late     {6_final.sdc small_late_derate.sdc}  {}
} {
    lassign [parse [make_case $name $replace $missing]] status figures
    check "$name fails" {$status != 0}
    check "$name prints no figure" {[dict size $figures] == 0}
}

# NO FLOW
set saved [array get env]
set env(FLOW_HOME) [file join $work nowhere]
set status [catch {exec tclsh $script [file join $work no_flow] 2>@1} output]
check "a missing flow fails" {$status != 0}
array set env $saved

finish
