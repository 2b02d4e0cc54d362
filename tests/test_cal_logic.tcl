set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts cal_logic.tcl]
source $script
set cases [file join $root tests cases]
set work [file join $root build tests cal_logic]
file delete -force $work
file mkdir $work

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc parses {name} {
    return [expr {![catch {cal_logic::read_figures [read_case $name]}]}]
}

# Runs the script in a copy of the source tree whose bench is the named case
# and whose controller and model are empty files.
proc run_script {name bench {sources {rtl/cupsenseram_cal.sv rtl/cupsenseram_model.sv}}} {
    global script cases work env
    set tree [file join $work $name]
    file mkdir [file join $tree tb] [file join $tree rtl] [file join $tree run]
    if {$bench ne ""} {
        file copy -force [file join $cases $bench] [file join $tree tb cal_logic_tb.sv]
    }
    foreach source $sources {
        set channel [open [file join $tree $source] w]
        close $channel
    }
    set env(SIGNOFF_DIR) [file join $tree run]
    set here [pwd]
    cd $tree
    set status [catch {exec tclsh $script 2>@1} output]
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    return [list $status $figures $output]
}

# LOG PARSING
set found [cal_logic::read_figures [read_case cal_logic_good.log]]
check "good log mismatches" {[dict get $found mismatches] == 3}
check "good log calibrations" {[dict get $found calibrations] == 196716}
check "good log reset unknowns" {[dict get $found reset_unknowns] == 40}
check "mismatch lines are not figures" {[dict size $found] == 3}

check "missing figure fails" {![parses cal_logic_missing.log]}
check "garbled figure fails" {![parses cal_logic_garbled.log]}
check "figure printed twice fails" {![parses cal_logic_twice.log]}
check "fewer calibrations than every mask three ways fails" {![parses cal_logic_short.log]}
check "negative count fails" {![parses cal_logic_negative.log]}
check "empty log fails" {[catch {cal_logic::read_figures ""}]}

# WHOLE SCRIPT
lassign [run_script good cal_logic_bench_good.sv] status figures output
check "good bench exits 0" {$status == 0}
check "good bench prints mismatches" {[dict exists $figures mismatches] && [dict get $figures mismatches] == 3}
check "good bench prints calibrations" {[dict exists $figures calibrations] && [dict get $figures calibrations] == 196716}
check "good bench prints reset unknowns" {[dict exists $figures reset_unknowns] && [dict get $figures reset_unknowns] == 40}

lassign [run_script broken cal_logic_bench_broken.sv] status figures output
check "compilation error exits non-zero" {$status != 0 && [dict size $figures] == 0}

lassign [run_script fatal cal_logic_bench_fatal.sv] status figures output
check "failed simulation exits non-zero" {$status != 0 && [dict size $figures] == 0}

lassign [run_script silent cal_logic_bench_silent.sv] status figures output
check "simulation without figures exits non-zero" {$status != 0 && [dict size $figures] == 0}

lassign [run_script nomodel cal_logic_bench_good.sv {rtl/cupsenseram_cal.sv}] status figures output
check "missing model source exits non-zero" {$status != 0 && [dict size $figures] == 0}

lassign [run_script nobench ""] status figures output
check "missing bench exits non-zero" {$status != 0 && [dict size $figures] == 0}

set env(SIGNOFF_DIR) [file join $work no_such_folder]
set status [catch {exec tclsh $script 2>@1} output]
check "missing run folder exits non-zero" {$status != 0}

finish
