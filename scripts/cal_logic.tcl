namespace eval cal_logic {
    variable figures {mismatches calibrations reset_unknowns}
    variable sources {tb/cal_logic_tb.sv rtl/cupsenseram_cal.sv rtl/cupsenseram_model.sv}

    # every failing-column mask of 16 columns, three ways
    variable least_calibrations [expr {3 * 65536}]
}

proc cal_logic::fail {message} {
    puts stderr "cal_logic: $message"
    exit 1
}

# LOG
# Returns the figures of a simulation log as a dict, or raises an error.
proc cal_logic::read_figures {text} {
    variable figures
    variable least_calibrations

    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} continue
        if {$name ni $figures} continue
        if {![regexp {^[0-9]+$} $value]} { error "unreadable figure '$line'" }
        if {[dict exists $found $name]} { error "figure '$name' printed twice" }
        dict set found $name [scan $value %d]
    }

    foreach name $figures {
        if {![dict exists $found $name]} { error "figure '$name' missing from the simulation log" }
    }
    if {[dict get $found calibrations] < $least_calibrations} {
        error "only [dict get $found calibrations] calibrations, fewer than $least_calibrations"
    }
    return $found
}

# SIMULATION
proc cal_logic::run {root folder} {
    variable sources

    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} { fail "no source $source" }
        lappend files $path
    }

    set program [file join $folder cal_logic.vvp]
    set compile_log [file join $folder cal_logic_compile.log]
    if {[catch {exec iverilog -g2012 -Wall -o $program {*}$files >& $compile_log}]} {
        fail "compilation failed, see $compile_log"
    }

    set log [file join $folder cal_logic_sim.log]
    set status [catch {exec vvp -n $program >& $log}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} { fail "simulation failed, see $log" }

    foreach line [split $text \n] {
        if {[string match "mismatch at *" $line]} { puts $line }
    }
    if {[catch {read_figures $text} found]} { fail $found }
    dict for {name value} $found { puts "$name = $value" }
}

# MAIN
if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        cal_logic::fail "SIGNOFF_DIR is not a folder"
    }
    cal_logic::run [pwd] [file normalize $env(SIGNOFF_DIR)]
}
