set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests checks.tcl]
set script [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases]

# Each call runs in its own tclsh, because a failing parser exits.
proc call {body} {
    global script
    set program "source [list $script]\n$body\n"
    set status [catch {exec tclsh << $program 2>@1} output]
    return [list $status $output]
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc parameter {output name} {
    if {[regexp -line "^$name (\\S+)$" $output -> value]} { return $value }
    return ""
}

# BLOCK FIGURES
set good [file join $cases model_blocks_good.log]
lassign [call "puts \[model::read_blocks \[wave::read_text [list $good] log\]\]"] status output
check "good block log reads" {$status == 0}
check "good block log has the tap2 delay" {[string match "*t_wl_tap2_ns 0.2*" $output]}

foreach name {missing failed_measure garbled} {
    set path [file join $cases model_blocks_$name.log]
    lassign [call "model::read_blocks \[wave::read_text [list $path] log\]"] status output
    check "$name block log fails" {$status != 0}
}
lassign [call "model::read_blocks \[wave::read_text /nonexistent/model_blocks.log log\]"] status output
check "absent block log fails" {$status != 0}
lassign [call "model::read_blocks \"block i_cell_ua 1\\nblock i_cell_ua 2\""] status output
check "repeated block figure fails" {$status != 0}

# PARAMETERS
# Known answer at 1.8 V: 100 uA over 0.2 ns gives 200 mV on 100 fF, the
# restore is 100 uA x 0.3 ns x 1.8 V = 54 fJ.
set body "set b \[model::read_blocks \[wave::read_text [list $good] log\]\]\n"
append body "puts -nonewline \[model::format_parameters \[model::parameters \$b 1.8\]\]"
lassign [call $body] status output
check "parameters of the good log" {$status == 0}
check "bitline capacitance 100 fF" {[near [parameter $output c_bl_ff] 100.0 1e-6]}
check "q toggle 90 fJ" {[near [parameter $output e_q_toggle_fj] 90.0 1e-6]}
check "small amplifier 216 fJ" {[near [parameter $output e_small_fj] 216.0 1e-6]}
check "large amplifier 396 fJ" {[near [parameter $output e_large_fj] 396.0 1e-6]}
check "decoder 918 fJ" {[near [parameter $output e_decoder_fj] 918.0 1e-6]}
check "global lines 1800 fJ" {[near [parameter $output e_global_fj] 1800.0 1e-6]}
check "timing without the lines 1800 fJ" {[near [parameter $output e_timing_fj] 1800.0 1e-6]}
check "tap1 kept" {[near [parameter $output t_wl_tap1_ns] 0.06 1e-9]}
check "latch delay is the slower of two" {[near [parameter $output t_latch_q_ns] 0.9 1e-9]}

set body "set b \[model::read_blocks \[wave::read_text [list $good] log\]\]\n"
append body "dict set b t_q_small_ns 0.7\ndict set b t_q_large_ns 0.9\n"
append body "puts -nonewline \[model::format_parameters \[model::parameters \$b 1.8\]\]"
lassign [call $body] status output
check "latch delay is the slower, other order" {[near [parameter $output t_latch_q_ns] 0.9 1e-9]}

set path [file join $cases model_blocks_negative.log]
lassign [call "puts <\[model::parameters \[model::read_blocks \[wave::read_text [list $path] log\]\] 1.8\]>"] status output
check "negative swing gives no parameters" {$status == 0 && [string match "*<>*" $output]}

set body "set b \[model::read_blocks \[wave::read_text [list $good] log\]\]\n"
append body "dict set b q_column_held_fc 10\nputs <\[model::parameters \$b 1.8\]>"
lassign [call $body] status output
check "restore above the column charge gives no parameters" {$status == 0 && [string match "*<>*" $output]}

# PRESET
set path [file join $root tb macro_preset.svh]
lassign [call "puts \[dict get \[model::read_preset \[wave::read_text [list $path] preset\]\] 5\]"] status output
check "macro preset reads, word 5 is 0x5678" {$status == 0 && $output == 0x5678}
set path [file join $cases model_preset_short.svh]
lassign [call "model::read_preset \[wave::read_text [list $path] preset\]"] status output
check "preset without 16 words fails" {$status != 0}

set body "set w \[dict create\]\nfor {set i 0} {\$i < 16} {incr i} { dict set w \$i 0 }\n"
append body "dict set w 0 1\ndict set w 1 0x8000\nputs \[model::preset_ic \$w 1 1.62\]"
lassign [call $body] status output
check "stored 1 holds q high" {[string match "*xr0c0.q)=1.62 *" $output] && [string match "*xr0c0.qb)=0 *" $output]}
check "stored 0 holds q low" {[string match "*xr0c1.q)=0 *" $output] && [string match "*xr0c1.qb)=1.62*" $output]}
check "top bit of word 1 holds q high" {[string match "*xr1c15.q)=1.62 *" $output]}
check "top bit of word 0 holds q low" {[string match "*xr0c15.q)=0 *" $output]}
check "output latch starts from word 1, bit 15 high" {[string match "*xcol15.qi)=1.62 *" $output] && [string match "*xcol15.xlat_qbi)=0*" $output]}
check "output latch starts from word 1, bit 0 low" {[string match "*xcol0.qi)=0 *" $output] && [string match "*xcol0.xlat_qbi)=1.62*" $output]}
check "bitlines start precharged" {[string match "*xcore.blb7)=1.62*" $output]}

# CORE FIGURES
# clk rises at 2, 12 and 22 ns; q starts at word 5, moves to each word at
# edge + access and the supply draws current_ma for 1 ns from edge + 0.5.
# The reads are words 10 and 5, and the third edge is not a read. On the 50 ps grid a pulse
# integrates to 1.05 ns, so 1 and 2 mA give 1.89 and 3.78 pJ, and access
# reads 75 ps short (the clk crossing at 50 ps, q half a step early).
proc synthetic {access2 access3 current2 current3 {word10 0x0F0F}} {
    set words [dict create]
    for {set i 0} {$i < 16} {incr i} { dict set words $i 0 }
    dict set words 5 0x00FF
    dict set words 10 $word10
    set vdd 1.8
    set times {}
    for {set k 0} {$k <= 450} {incr k} { lappend times [expr {$k * 0.05}] }
    set wave [dict create time $times]
    set clk {}
    set supply {}
    foreach t $times {
        set phase [expr {fmod($t - 2.0 + 10.0, 10.0)}]
        if {$t < 2.0} {
            lappend clk 0.0
        } elseif {$phase < 0.1} {
            lappend clk [expr {$vdd * $phase / 0.1}]
        } elseif {$phase < 5.0} {
            lappend clk $vdd
        } elseif {$phase < 5.1} {
            lappend clk [expr {$vdd * (5.1 - $phase) / 0.1}]
        } else {
            lappend clk 0.0
        }
        set current 0.0
        if {$t >= 2.5 && $t <= 3.5} { set current [expr {$current2 * 1e-3}] }
        if {$t >= 12.5 && $t <= 13.5} { set current [expr {$current3 * 1e-3}] }
        lappend supply $current
    }
    dict set wave clk $clk
    dict set wave isupply $supply
    for {set bit 0} {$bit < 16} {incr bit} {
        set q {}
        foreach t $times {
            set word 5
            if {$t >= 2.0 + $access2} { set word 10 }
            if {$t >= 12.0 + $access3} { set word 5 }
            lappend q [expr {(([dict get $words $word] >> $bit) & 1) ? $vdd : 0.0}]
        }
        dict set wave q$bit $q
    }
    return [list $wave $words]
}

# synthetic is sent along with each call
proc core {arguments {edit ""}} {
    set definition [list proc synthetic {access2 access3 current2 current3 {word10 0x0F0F}} \
        [info body synthetic]]
    set body "$definition\nlassign \[synthetic $arguments\] wave words\n$edit\n"
    append body "puts \[model::core_figures \$wave \$words 1.8\]"
    return [call $body]
}

proc figure {output name} {
    if {[catch {dict get $output $name} value]} { return "" }
    return $value
}

lassign [core {3.0 2.0 1.0 2.0}] status output
check "core figures read" {$status == 0}
check "mean read energy 2.835 pJ" {[near [figure $output read_energy_pj] 2.835 0.01]}
check "worst access 3.0 ns, later read faster" {[near [figure $output access_ns] 2.925 0.01]}
check "no data errors" {[figure $output errors] == 0}

lassign [core {2.0 3.0 2.0 1.0}] status output
check "worst access 3.0 ns, later read slower" {[near [figure $output access_ns] 2.925 0.01]}
check "mean read energy 2.835 pJ, other order" {[near [figure $output read_energy_pj] 2.835 0.01]}

lassign [core {3.0 2.0 1.0 2.0} "dict set words 10 0x0F0E"] status output
check "a wrong bit counts as an error" {$status == 0 && [figure $output errors] == 1}

lassign [core {3.0 2.0 1.0 2.0} "dict unset wave isupply"] status output
check "missing supply column fails" {$status != 0}

set edit {set c {}; foreach v [dict get $wave clk] { lappend c 0.0 }; dict set wave clk $c}
lassign [core {3.0 2.0 1.0 2.0} $edit] status output
check "no clock edges fails" {$status != 0}

set edit {set n [expr {[llength [dict get $wave time]] - 100}]
    foreach key [dict keys $wave] { dict set wave $key [lrange [dict get $wave $key] 0 $n] }}
lassign [core {3.0 2.0 1.0 2.0} $edit] status output
check "waveform cut short fails" {$status != 0}

# MODEL FIGURES
lassign [call {puts [model::read_model "x\nread_energy_pj = 10.5\naccess_ns = 2.6\ntap_ratio = 0.3\nread_errors = 0\n"]}] status output
check "model output reads" {$status == 0 && [near [figure $output read_energy_pj] 10.5 1e-9]}
lassign [call {model::read_model "read_energy_pj = 10.5\naccess_ns = 2.6\nread_errors = 0\n"}] status output
check "model output without tap_ratio fails" {$status != 0}
lassign [call {model::read_model "read_energy_pj = nan\naccess_ns = 2.6\ntap_ratio = 0.3\nread_errors = 0\n"}] status output
check "model output with a garbled number fails" {$status != 0}

finish
