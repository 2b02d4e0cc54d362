# usage: tclsh scripts/model_bench.tcl (from the project root, under signoff)

source [file join [file dirname [info script]] wave.tcl]
set wave::program model_bench

namespace eval model {
    namespace import ::wave::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period_ns 10.0
    variable select 0xEF73        ;# as in tb/model_reads.sv
    variable reads {10 5}
    variable q_word 5             ;# q starts from this word
    variable block_names {
        t_clk_wl_ns t_wl_tap1_ns t_wl_tap2_ns t_sae_close_ns
        t_small_resolve_ns t_large_resolve_ns t_q_small_ns t_q_large_ns t_access_ns
        i_cell_ua swing_tap2_mv swing_close_mv
        q_timing_fc q_decoder_fc q_array_fc q_write_driver_fc
        q_column_large_fc q_column_small_fc q_column_held_fc q_lines_fc
    }
}

proc model::fail {message} { wave::fail $message }

# a finite decimal number, which string is double alone is not (nan, inf)
proc model::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# BLOCK FIGURES
# "block NAME VALUE" lines of the block deck's log. A name that is missing,
# repeated or without a number means a failed measure.
proc model::read_blocks {text} {
    variable block_names
    set blocks [dict create]
    foreach line [split $text \n] {
        if {![regexp {^block\s+(\S+)\s*(.*)$} [string trim $line] -> name value]} continue
        if {$name ni $block_names} { fail "unknown block figure '$name'" }
        if {[dict exists $blocks $name]} { fail "block figure '$name' printed twice" }
        if {![number $value]} { fail "block figure '$name' has no value" }
        dict set blocks $name $value
    }
    foreach name $block_names {
        if {![dict exists $blocks $name]} { fail "no block figure '$name'" }
    }
    return $blocks
}

# MODEL PARAMETERS
# The bitline capacitance is the effective one that the cell current sees
# over the tap2 window. Charges are in fC, so fC x V gives fJ; the restore
# of one bitline is taken out of the column charge at the model's own swing.
# A figure of the wrong sign means a broken read path, not a failed run, so
# the result is empty and the bench prints no model figure.
proc model::parameters {blocks vdd} {
    dict with blocks {}
    foreach name {t_wl_tap1_ns t_wl_tap2_ns swing_tap2_mv i_cell_ua} {
        if {[set $name] <= 0} {
            puts stderr "model_bench: block figure $name is [set $name], the read path is broken"
            return {}
        }
    }
    set c_bl_ff [expr {$i_cell_ua * $t_wl_tap2_ns / ($swing_tap2_mv * 1e-3)}]
    set restore_fj [expr {$i_cell_ua * ($t_wl_tap2_ns + $t_sae_close_ns) * $vdd}]
    set e_q_toggle_fj [expr {($q_column_small_fc - $q_column_held_fc) * $vdd}]
    set e_global_fj [expr {$q_lines_fc * $vdd}]

    set result [dict create \
        vdd_v $vdd \
        i_cell_ua $i_cell_ua \
        c_bl_ff $c_bl_ff \
        t_clk_wl_ns $t_clk_wl_ns \
        t_wl_tap1_ns $t_wl_tap1_ns \
        t_wl_tap2_ns $t_wl_tap2_ns \
        t_sae_close_ns $t_sae_close_ns \
        t_small_resolve_ns $t_small_resolve_ns \
        t_large_resolve_ns $t_large_resolve_ns \
        t_latch_q_ns [expr {max($t_q_small_ns, $t_q_large_ns)}] \
        e_small_fj [expr {$q_column_held_fc * $vdd - $restore_fj}] \
        e_large_fj [expr {$q_column_large_fc * $vdd - $restore_fj - $e_q_toggle_fj}] \
        e_q_toggle_fj $e_q_toggle_fj \
        e_decoder_fj [expr {($q_decoder_fc + $q_array_fc) * $vdd}] \
        e_timing_fj [expr {$q_timing_fc * $vdd - $e_global_fj}] \
        e_global_fj $e_global_fj \
        e_write_driver_fj [expr {$q_write_driver_fc * $vdd}]]
    foreach name {e_small_fj e_large_fj e_timing_fj} {
        if {[dict get $result $name] <= 0} {
            puts stderr "model_bench: parameter $name is [dict get $result $name], the read path is broken"
            return {}
        }
    }
    return $result
}

proc model::format_parameters {parameters} {
    set text ""
    dict for {name value} $parameters { append text [format "%s %.6g\n" $name $value] }
    return $text
}

# CORE PRESET
# The words of tb/macro_preset.svh, which the model bench writes too.
proc model::read_preset {text} {
    set words [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+):\s*return\s+16'h([0-9A-Fa-f]{4});} $line -> word value]} {
            dict set words [scan $word %d] [expr {"0x$value" + 0}]
        }
    }
    for {set word 0} {$word < 16} {incr word} {
        if {![dict exists $words $word]} { fail "preset has no word $word" }
    }
    return $words
}

# Both sides of every cell and latch are set, with the supply typed out,
# because ngspice takes no parameter as an .ic value. The flops' slaves
# hold 0, the amplifiers' nodes and the bitlines sit precharged, and the
# output latches hold the word that q starts from.
proc model::preset_ic {words q_word vdd} {
    set nodes {}
    dict for {word value} $words {
        for {set bit 0} {$bit < 16} {incr bit} {
            set one [expr {($value >> $bit) & 1}]
            lappend nodes "v(xcore.xarr.xr${word}c$bit.q)=[expr {$one ? $vdd : 0}]" \
                "v(xcore.xarr.xr${word}c$bit.qb)=[expr {$one ? 0 : $vdd}]"
        }
    }
    set start [dict get $words $q_word]
    for {set bit 0} {$bit < 16} {incr bit} {
        set one [expr {($start >> $bit) & 1}]
        lappend nodes "v(xcore.xrep$bit.q)=0" "v(xcore.xrep$bit.qb)=$vdd" \
            "v(xcore.xwd$bit.s)=0" "v(xcore.xwd$bit.sb)=$vdd" \
            "v(xcore.bl$bit)=$vdd" "v(xcore.blb$bit)=$vdd" \
            "v(xcore.xcol$bit.s_out)=$vdd" "v(xcore.xcol$bit.s_outb)=$vdd" \
            "v(xcore.xcol$bit.l_out)=$vdd" "v(xcore.xcol$bit.l_outb)=$vdd" \
            "v(xcore.xcol$bit.qi)=[expr {$one ? $vdd : 0}]" \
            "v(xcore.xcol$bit.xlat_qbi)=[expr {$one ? 0 : $vdd}]"
    }
    foreach flop {xtim.xfa xtim.xfw xtim.xfc xdec.xf0 xdec.xf1 xdec.xf2 xdec.xf3} {
        lappend nodes "v(xcore.$flop.s)=0" "v(xcore.$flop.sb)=$vdd"
    }
    set text ""
    for {set i 0} {$i < [llength $nodes]} {incr i 4} {
        append text ".ic [join [lrange $nodes $i [expr {$i + 3}]] { }]\n"
    }
    return $text
}

# CORE FIGURES
# Energy is the core supply's charge over each read's own cycle,
# times vdd, as the macro bench takes it; access is the last q crossing
# after the edge.
proc model::core_figures {wave words vdd} {
    variable period_ns
    variable reads
    set level [expr {$vdd / 2.0}]
    set times [column $wave time]
    set clock [column $wave clk]
    set supply [column $wave isupply]

    set edges [crossings $times $clock $level 0 [lindex $times end]]
    set rising {}
    foreach edge $edges {
        if {[lindex $edge 1]} { lappend rising [lindex $edge 0] }
    }
    if {[llength $rising] < [llength $reads]} {
        fail "waveform has [llength $rising] rising clk edges, not [llength $reads]"
    }
    set rising [lrange $rising 0 [expr {[llength $reads] - 1}]]

    set errors 0
    set energies {}
    set access_worst 0.0
    foreach t_edge $rising address $reads {
        set value [dict get $words $address]
        set t_end [expr {$t_edge + $period_ns}]
        if {[index_at $times $t_end] < 0} { fail "waveform ends before $t_end ns" }
        set t_sample [expr {$t_end - 0.05 * $period_ns}]
        for {set bit 0} {$bit < 16} {incr bit} {
            set q [column $wave q$bit]
            set expected [expr {($value >> $bit) & 1}]
            if {[value_at $times $q $t_sample] > $level != $expected} { incr errors }
            set toggles [crossings $times $q $level $t_edge $t_sample]
            if {[llength $toggles] > 0} {
                set access [expr {[lindex $toggles end 0] - $t_edge}]
                if {$access > $access_worst} { set access_worst $access }
            }
        }
        lappend energies [expr {[integral $times $supply $t_edge $t_end] * $vdd * 1e3}]
    }

    set sum 0.0
    foreach energy $energies { set sum [expr {$sum + $energy}] }
    return [dict create read_energy_pj [expr {$sum / [llength $energies]}] \
        access_ns $access_worst errors $errors]
}

# MODEL FIGURES
# "name = value" lines of the model run
proc model::read_model {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![number $value]} { fail "model figure '$name' reads '$value'" }
            dict set figures $name $value
        }
    }
    foreach name {read_energy_pj access_ns tap_ratio read_errors} {
        if {![dict exists $figures $name]} { fail "model run printed no '$name'" }
    }
    return $figures
}

# RUNS
proc model::spice {template folder name substitutions} {
    set deck [file join $folder $name.sp]
    write_file $deck [string map $substitutions [read_text $template "deck"]]
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        fail "ngspice $name.sp failed ($message), see $log"
    }
    set text [read_text $log "log"]
    if {[regexp -line {^(Error|ERROR).*$} $text line]} { fail "$name.log: $line" }
    return $text
}

proc model::main {} {
    global env
    variable root
    variable q_word
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} { fail "SIGNOFF_VDD is '$vdd'" }
    set folder $env(SIGNOFF_DIR)
    set substitutions [list \$SIGNOFF_HEADER $env(SIGNOFF_HEADER) \
        \$SIGNOFF_NETLIST $env(SIGNOFF_NETLIST) \$ROOT $root]
    cd $folder
    # Without hsa the kit's models take minutes to parse.
    write_file .spiceinit "set ngbehavior=hsa\n"

    # block benches
    set log [spice [file join $root benches model_blocks.sp] $folder model_blocks $substitutions]
    set parameters [parameters [read_blocks $log] $vdd]

    # model in Icarus
    set model {}
    if {[dict size $parameters] > 0} {
        write_file model_params.txt [format_parameters $parameters]
        set vvp [file join $folder model_reads.vvp]
        if {[catch {exec iverilog -g2012 -Wall -I [file join $root tb] -o $vvp \
                [file join $root tb model_reads.sv] [file join $root rtl cupsenseram_model.sv] 2>@1} message]} {
            fail "iverilog failed: $message"
        }
        if {[catch {exec vvp -n $vvp +model_params=[file join $folder model_params.txt] 2>@1} output]} {
            fail "model run failed: $output"
        }
        write_file model_reads.log $output
        set model [read_model $output]
    }

    # transistor core
    set words [read_preset [read_text [file join $root tb macro_preset.svh] "preset"]]
    write_file model_core_preset.inc [preset_ic $words $q_word $vdd]
    spice [file join $root benches model_core.sp] $folder model_core $substitutions
    set core [core_figures [read_wave model_core_wave.txt] $words $vdd]

    # figures
    set figures [dict create]
    dict set figures transistor_read_energy_pj [dict get $core read_energy_pj]
    dict set figures transistor_access_ns [dict get $core access_ns]
    dict set figures transistor_read_errors [dict get $core errors]
    if {[dict size $model] > 0} {
        dict set figures read_energy_pj [dict get $model read_energy_pj]
        dict set figures access_ns [dict get $model access_ns]
        dict set figures read_errors [expr {int([dict get $model read_errors])}]
        dict set figures bitline_ff [dict get $parameters c_bl_ff]
        # A read that returned wrong data voids the comparison.
        if {[dict get $core errors] == 0 && [dict get $model read_errors] == 0} {
            set transistor [dict get $core read_energy_pj]
            dict set figures read_energy_error_pct \
                [expr {100.0 * abs([dict get $model read_energy_pj] - $transistor) / $transistor}]
        }
        dict set figures tap_ratio [dict get $model tap_ratio]
    }
    print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main
}
