# usage: tclsh scripts/plot_figures.tcl SPEC_FOLDER RUN_LABEL OUT_FOLDER
# SPEC_FOLDER is a sign-off run's build/signoff/cupsenseram/spec; the offset
# samples come from build/signoff/colread/spec beside it. Writes
# energy_access, tap_swings and sa_offsets as SVG and, through ImageMagick, PNG.

source [file join [file dirname [info script]] wave.tcl]
set wave::program plot_figures
namespace import wave::read_text
proc fail {message} { wave::fail $message }

set corners {tt ss_cold ff_hot fs_cold sf_hot}
set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf

# FIGURES OF ONE LOG
# Each name must be printed exactly once as "name = number".
proc figures {path names} {
    set text [read_text $path "log"]
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] == 0} { fail "no $name in $path" }
        if {[llength $found] > 2} { fail "$name printed more than once in $path" }
        set value [lindex $found 1]
        if {![string is double -strict $value]} { fail "$name is '$value' in $path" }
        dict set result $name $value
    }
    return $result
}

proc corner_figures {spec bench log names} {
    global corners
    set result {}
    foreach corner $corners {
        dict set result $corner [figures [file join $spec $bench $corner $log] $names]
    }
    return $result
}

# Samples are taken in the order of their number; a gap fails.
proc sample_figures {spec bench corner names} {
    set count [llength [glob -nocomplain -directory [file join $spec $bench] ${corner}_sample_*]]
    if {$count == 0} { fail "no samples of $bench at $corner" }
    set result {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend result [figures [file join $spec $bench ${corner}_sample_$sample run.log] $names]
    }
    return $result
}

# SCALES
# Maps value onto the pixel span from pixel_low to pixel_high.
proc scale {value low high pixel_low pixel_high} {
    if {$high <= $low} { fail "empty range $low to $high" }
    return [expr {$pixel_low + double($value - $low) / ($high - $low) * ($pixel_high - $pixel_low)}]
}

# Round range with some headroom, from zero where every value is positive.
proc axis_range {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low > 0} { set low 0.0 }
    set span [expr {$high - $low}]
    if {$span <= 0} { set span [expr {abs($high) + 1.0}] }
    set step [expr {10 ** floor(log10($span))}]
    if {$span / $step < 3} { set step [expr {$step / 2.0}] }
    set low [expr {floor($low / $step) * $step}]
    set high [expr {ceil($high * 1.05 / $step) * $step}]
    return [list $low $high $step]
}

# SVG
proc svg_text {x y text {anchor middle} {size 12}} {
    format {<text x="%.1f" y="%.1f" font-size="%d" text-anchor="%s">%s</text>} $x $y $size $anchor $text
}

# One panel of series over categories. series: list of {label colour values}.
proc panel {left top width height categories series unit} {
    set values {}
    foreach item $series { lappend values {*}[lindex $item 2] }
    lassign [axis_range $values] low high step
    set bottom [expr {$top + $height}]
    set right [expr {$left + $width}]
    set out {}
    for {set tick $low} {$tick <= $high + $step / 2} {set tick [expr {$tick + $step}]} {
        set y [scale $tick $low $high $bottom $top]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#cccccc"/>} $left $y $right $y]
        lappend out [svg_text [expr {$left - 6}] [expr {$y + 4}] [format %g $tick] end 11]
    }
    lappend out [svg_text [expr {$left - 40}] [expr {$top - 8}] $unit start 11]
    set count [llength $categories]
    set slot [expr {double($width) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$left + ($index + 0.5) * $slot}]
        lappend out [svg_text $x [expr {$bottom + 16}] [lindex $categories $index] middle 11]
    }
    set legend_x [expr {$left + 8}]
    foreach item $series {
        lassign $item label colour points
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$left + ($index + 0.5) * $slot}]
            set y [scale [lindex $points $index] $low $high $bottom $top]
            lappend out [format {<circle cx="%.1f" cy="%.1f" r="3.5" fill="%s"/>} $x $y $colour]
        }
        lappend out [format {<rect x="%.1f" y="%.1f" width="10" height="10" fill="%s"/>} $legend_x [expr {$top + 8}] $colour]
        lappend out [svg_text [expr {$legend_x + 14}] [expr {$top + 17}] $label start 11]
        set legend_x [expr {$legend_x + 14 + 7 * [string length $label] + 16}]
    }
    return $out
}

proc write_plot {out_folder name title run panels} {
    global font
    set body {}
    lappend body {<svg xmlns="http://www.w3.org/2000/svg" width="640" height="300">}
    lappend body {<rect x="0" y="0" width="640" height="300" fill="white"/>}
    lappend body [svg_text 320 20 $title middle 13]
    lappend body [svg_text 320 292 $run middle 10]
    lappend body {*}$panels
    lappend body {</svg>}
    set svg [file join $out_folder $name.svg]
    set channel [open $svg w]
    puts $channel [join $body \n]
    close $channel
    if {[catch {exec magick -font $font $svg -strip -depth 8 [file join $out_folder $name.png]} message]} {
        fail "magick: $message"
    }
}

# One figure of every corner, in corner order.
proc by_corner {figures name} {
    global corners
    set values {}
    foreach corner $corners { lappend values [dict get $figures $corner $name] }
    return $values
}

proc main {spec run out_folder} {
    global corners
    file mkdir $out_folder

    # ENERGY AND ACCESS
    set macro [corner_figures $spec macro post.log {read_energy_pj access_ns}]
    write_plot $out_folder energy_access "Read energy and access time, whole macro" $run [concat \
        [panel 60 50 240 200 $corners [list [list "read energy" "#1f5fa8" [by_corner $macro read_energy_pj]]] pJ] \
        [panel 380 50 240 200 $corners [list [list "access time" "#b8431d" [by_corner $macro access_ns]]] ns]]

    # TAP SWINGS
    set taps [corner_figures $spec taps run.log {tap1_swing_mv tap2_swing_mv}]
    write_plot $out_folder tap_swings "Bitline swing when sae fires, one column slice" $run \
        [panel 80 50 520 200 $corners [list [list "tap1" "#b8431d" [by_corner $taps tap1_swing_mv]] \
             [list "tap2" "#1f5fa8" [by_corner $taps tap2_swing_mv]]] mV]

    # OFFSETS
    # The offset bench runs in the colread configuration alone.
    set colread_spec [file join [file dirname [file dirname $spec]] colread spec]
    set samples [sample_figures $colread_spec sa_offset tt {large_offset_mv small_offset_mv}]
    set large {}
    set small {}
    set numbers {}
    set index 0
    foreach sample $samples {
        lappend numbers [expr {[incr index] % 5 == 0 ? $index : ""}]
        lappend large [dict get $sample large_offset_mv]
        lappend small [dict get $sample small_offset_mv]
    }
    write_plot $out_folder sa_offsets "Input offset of both amplifiers by sample, tt" $run \
        [panel 80 50 520 200 $numbers [list [list "large" "#1f5fa8" $large] [list "small" "#b8431d" $small]] mV]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { fail "usage: tclsh scripts/plot_figures.tcl SPEC_FOLDER RUN_LABEL OUT_FOLDER" }
    main {*}$argv
}
