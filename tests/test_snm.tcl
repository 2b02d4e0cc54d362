set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts snm.tcl]
set cases [file join $root tests cases]

# Runs the post script on one case folder and returns {exit_code figures}.
proc run_case {name} {
    global env script cases
    set env(SIGNOFF_DIR) [file join $cases $name]
    set code 0
    if {[catch {exec tclsh $script 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code -1
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures]
}

proc near {figures name expected} {
    if {![dict exists $figures $name]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $expected) < 0.5}]
}

# KNOWN ANSWERS
# Ideal steps bound each lobe by a rectangle, so the largest square is its
# shorter side (300 and 500 mV), in both orders.
lassign [run_case snm_small_second] code figures
check "small second exits 0" {$code == 0}
check "small second lobe1 500" {[near $figures snm_lobe1_mv 500]}
check "small second lobe2 300" {[near $figures snm_lobe2_mv 300]}
check "small second snm 300" {[near $figures read_snm_mv 300]}

lassign [run_case snm_small_first] code figures
check "small first exits 0" {$code == 0}
check "small first lobe1 300" {[near $figures snm_lobe1_mv 300]}
check "small first lobe2 500" {[near $figures snm_lobe2_mv 500]}
check "small first snm 300" {[near $figures read_snm_mv 300]}

# Inverters of gain -5 switching between 0.4 and 0.6 of a 1.8 V supply give
# a square of 0.4 x 1.8 V between the two knees.
lassign [run_case snm_gain_five] code figures
check "gain five exits 0" {$code == 0}
check "gain five snm 720" {[near $figures read_snm_mv 720]}

# INPUTS THAT MUST FAIL
foreach name {snm_missing snm_garbled snm_one_lobe snm_not_monotonic snm_no_such_folder} {
    lassign [run_case $name] code figures
    check "$name exits non-zero" {$code != 0}
    check "$name prints no snm" {![dict exists $figures read_snm_mv]}
}

unset env(SIGNOFF_DIR)
set code 0
if {[catch {exec tclsh $script 2>@1} output options]} {
    set code 1
}
check "unset SIGNOFF_DIR exits non-zero" {$code != 0}

finish
