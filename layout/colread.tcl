# Rows of devices alternate with channels of horizontal metal2 tracks, top
# to bottom. A row's gates face one channel (side t: the one above, b: the
# one below) and its source and drain strips the other; a terminal drops on
# metal1 straight to the nearest track of its net in that channel. Every row
# that touches an amplifier node is mirror-symmetric about x = 2.9 with out
# on the left and outb on the right.

set root [file normalize [file dirname [info script]]/..]
source $root/scripts/column_pitch.tcl
set out $root/build/layout
file mkdir $out
cd $out
snap internal

set W 5.8            ;# drawn width; globals, wells and vdd/vss reach both edges
set pitch 0.42       ;# metal2 track pitch (0.28 wide tracks, 0.14 apart)
set edge 0.40        ;# track centre to the metal1 of the rows around a channel
set globals {pch_b pge sae cal_l vdd vss}

# Vertical slots (um), 0.64 apart so that via pads on neighbouring slots clear:
#   0.34 l_out (metal4) | 0.98 s_out | 1.62 select (metal4) | 2.26 bl (metal4), qbi
#   2.9 q (metal3), pg_l_b (metal4), tails and pg_s_b (metal1)
#   3.54 blb (metal4), qi | 4.18 select (metal4) | 4.82 s_outb | 5.46 l_outb (metal4)
# sel_s_b starts in the left select slot and sel_s in the right one; they
# swap sides in channels 7 and 14 (SELECT LINES). pch_b has no vertical: every
# device on it faces channel 7.

# STACK, TOP TO BOTTOM
# chan {track ...}: each track a list of nets that share its height.
# row KIND SIDE TAPS {device ...}: device {name type w l cx {strip nets, left
# to right} gate}; type n, p or ph (hvt). Dummies have every terminal on vss.
set stack {
    chan {{vdd} {l_outb} {vdd} {l_out} {vdd} {pg_l_b}}
    row p t {2.9} {
        {xsal/XPL   p  1.0  0.3  0.85 {vdd l_out}  l_outb}
        {xsal/XPGL  p  0.84 0.15 2.0  {l_out bl}   pg_l_b}
        {xsal/XPGR  p  0.84 0.15 3.8  {blb l_outb} pg_l_b}
        {xsal/XPR   p  1.0  0.3  4.95 {l_outb vdd} l_out}
    }
    chan {{vdd} {bl blb} {l_out l_outb} {vss} {l_outb} {vss} {l_out} {vss}}
    row n t {} {
        {xsal/dum1  n  1.0  0.5  0.875 {vss vss}   vss}
        {xsal/XNL1  n  1.0  0.5  2.225 {l_out tail_l} l_outb}
        {xsal/XNR1  n  1.0  0.5  3.575 {tail_l l_outb} l_out}
        {xsal/dum2  n  1.0  0.5  4.925 {vss vss}   vss}
    }
    chan {{vss} {l_out tail_l l_outb} {vss} {l_out} {vss} {l_outb} {vss}}
    row n b {} {
        {xsal/dum3  n  1.0  0.5  0.875 {vss vss}   vss}
        {xsal/XNR2  n  1.0  0.5  2.225 {l_outb tail_l} l_out}
        {xsal/XNL2  n  1.0  0.5  3.575 {tail_l l_out} l_outb}
        {xsal/dum4  n  1.0  0.5  4.925 {vss vss}   vss}
    }
    chan {{l_out l_outb} {vss} {tail_l} {ts_l ts_s} {tail_s}}
    row n b {} {
        {xsal/XNS   n  2.0  0.15 1  {vss ts_l}   sel_s_b}
        {xsal/XNT   n  2.0  0.15 2  {ts_l tail_l} sae}
        {xsas/XNT   n  0.84 0.15 3.8  {tail_s ts_s} sae}
        {xsas/XNS   n  0.84 0.15 4.8  {ts_s vss}   sel_s}
    }
    chan {{sel_s_b sel_s} {sae} {s_out s_outb} {vss}}
    row n t {} {
        {xsas/dum3  n  0.5  0.4  1.025 {vss vss}   vss}
        {xsas/XNR2  n  0.5  0.4  2.275 {s_outb tail_s} s_out}
        {xsas/XNL2  n  0.5  0.4  3.525 {tail_s s_out} s_outb}
        {xsas/dum4  n  0.5  0.4  4.775 {vss vss}   vss}
    }
    chan {{vss} {s_outb} {s_out} {vss} {tail_s} {s_out s_outb}}
    row n b {} {
        {xsas/dum1  n  0.5  0.4  1.025 {vss vss}   vss}
        {xsas/XNL1  n  0.5  0.4  2.275 {s_out tail_s} s_outb}
        {xsas/XNR1  n  0.5  0.4  3.525 {tail_s s_outb} s_out}
        {xsas/dum2  n  0.5  0.4  4.775 {vss vss}   vss}
    }
    chan {{vss} {s_outb} {s_out} {vss} {bl l_outb} {vdd} {blb l_out}}
    row p b {} {
        {xsal/XPPL  p  0.42 0.15 0.7  {l_out vdd}  pch_b}
        {xpre/XPBL  ph 0.5  0.15 1.8  {vdd bl}     pch_b}
        {xpre/XPEQ  ph 0.42 0.15 2.9  {bl blb}     pch_b}
        {xpre/XPBLB ph 0.5  0.15 4.0  {blb vdd}    pch_b}
        {xsal/XPPR  p  0.42 0.15 5.1  {vdd l_outb} pch_b}
    }
    chan {{pch_b} {sel_s} {vdd} {s_outb} {sel_s_b} {s_out} {} {sel_s}}
    row p t {} {
        {xsas/XPPL  p  0.42 0.15 0.95 {vdd s_out}  pch_b}
        {xsas/XPL   p  0.42 0.15 1.95 {s_out vdd}  s_outb}
        {xsas/XPR   p  0.42 0.15 3.85 {vdd s_outb} s_out}
        {xsas/XPPR  p  0.42 0.15 4.85 {s_outb vdd} pch_b}
    }
    chan {{s_out s_outb} {vdd} {bl blb}}
    row p b {} {
        {xsas/XPGL  p  0.42 0.15 1.95 {s_out bl}   pg_s_b}
        {xsas/XPGR  p  0.42 0.15 3.85 {blb s_outb} pg_s_b}
    }
    chan {{pg_s_b} {pg_l_b} {vdd}}
    row p b {} {
        {xsel/XPGL2 ph 0.42 0.15 0.9  {vdd pg_l_b} sel_s_b}
        {xsel/XPGS1 p  1.0  0.15 2.05 {vdd pg_s_b} pge}
        {xsel/XPGS2 ph 0.42 0.15 3.75 {pg_s_b vdd} sel_s}
        {xsel/XPGL1 p  1.5  0.15 4.9  {pg_l_b vdd} pge}
    }
    chan {{sel_s_b} {sel_s} {pge}}
    row n t {} {
        {xsel/XNGL2 n  0.42 0.15 0.95 {vss xsel/ngl} sel_s_b}
        {xsel/XNGS1 n  0.42 0.15 1.95 {xsel/ngs pg_s_b} pge}
        {xsel/XNGS2 n  0.42 0.15 3.85 {xsel/ngs vss} sel_s}
        {xsel/XNGL1 n  0.42 0.15 4.85 {pg_l_b xsel/ngl} pge}
    }
    chan {{xsel/ngl} {xsel/ngs} {pg_s_b} {pg_l_b} {vss} {vdd} {qbi qi}}
    row p b {2.9} {
        {xlat/XPB1  ph 0.42 0.15 0.95 {vdd qbi}  s_out}
        {xlat/XPB2  ph 0.42 0.15 1.95 {qbi vdd}  l_out}
        {xlat/XPA2  ph 0.42 0.15 3.85 {vdd qi}   l_outb}
        {xlat/XPA1  ph 0.42 0.15 4.85 {qi vdd}   s_outb}
    }
    chan {{s_out s_outb} {l_out l_outb}}
    row n t {} {
        {xlat/XNB3  n  0.84 0.15 0.95 {vss xlat/nb2} s_out}
        {xlat/XNB2  n  0.84 0.15 1.95 {xlat/nb2 xlat/nb1} l_out}
        {xlat/XNA2  n  0.84 0.15 3.85 {xlat/na1 xlat/na2} l_outb}
        {xlat/XNA3  n  0.84 0.15 4.85 {xlat/na2 vss} s_outb}
    }
    chan {{vss} {xlat/nb2 xlat/na2} {xlat/nb1 xlat/na1} {qbi qi} {q}}
    row n b {0.45 5.35} {
        {xlat/XNB1  n  0.84 0.15 1.3  {qbi xlat/nb1} qi}
        {xlat/XNOUT n  0.5  0.15 2.9  {q vss}    qbi}
        {xlat/XNA1  n  0.84 0.15 4.5  {xlat/na1 qi} qbi}
    }
    chan {{qi} {qbi} {} {} {sel_s_b} {} {sel_s} {} {sel_s_b}}
    row p t {0.45 5.35} {
        {xlat/XPB3  ph 0.42 0.15 1.3  {vdd qbi}  qi}
        {xlat/XPOUT ph 1.0  0.15 2.9  {q vdd}    qbi}
        {xlat/XPA3  ph 0.42 0.15 4.5  {qi vdd}   qbi}
    }
    chan {{vdd} {qbi qi} {q} {xsel/no} {sel_s_b sel_s} {vdd}}
    row p b {0.55 5.1} {
        {xsel/XPO1  ph 0.84 0.15 1.4  {vdd xsel/no} sel}
        {xsel/XPO2  ph 0.84 0.15 2.4  {xsel/no sel_s_b} cal_l}
        {xsel/XPS   ph 0.84 0.15 4  {sel_s vdd}   sel_s_b}
    }
    chan {{sel} {cal_l} {sel_s_b}}
    row n t {0.55 5.1} {
        {xsel/XNO1  n  0.42 0.15 1.4  {vss sel_s_b} sel}
        {xsel/XNO2  n  0.42 0.15 2.4  {sel_s_b vss} cal_l}
        {xsel/XNS   n  0.42 0.15 4  {sel_s vss}   sel_s_b}
    }
    chan {{sel_s_b sel_s} {vss}}
}

# DEVICE CELLS
# One cell a size and gate side, drawn by the kit's generator without guard
# ring. Its diffusion, strips and gate pad are read back from the saved file.
proc u {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc bbox {rects} {
    set b [lindex $rects 0]
    foreach r $rects {
        lset b 0 [expr {min([lindex $b 0], [lindex $r 0])}]
        lset b 1 [expr {min([lindex $b 1], [lindex $r 1])}]
        lset b 2 [expr {max([lindex $b 2], [lindex $r 2])}]
        lset b 3 [expr {max([lindex $b 3], [lindex $r 3])}]
    }
    return $b
}
proc device_cell {type w l side} {
    global geo
    set name [string map {. p} "${type}_${w}_${l}_$side"]
    if {[info exists geo($name)]} { return $name }
    set gen [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 ph sky130_fd_pr__pfet_01v8_hvt} $type]
    set par [sky130::${gen}_defaults]
    dict set par w $w
    dict set par l $l
    dict set par guard 0
    dict set par topc [expr {$side eq "t"}]
    dict set par botc [expr {$side eq "b"}]
    cellname create $name
    load $name
    sky130::${gen}_draw $par
    save $name
    set fd [open $name.mag]
    set layer ""
    foreach k {diff m1 all} { set $k {} }
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer in {ndiff pdiff nmos pmos pmoshvt}} { lappend diff $r }
        if {$layer eq "metal1"} { lappend m1 $r }
        if {$layer ne "checkpaint"} { lappend all $r }
    }
    close $fd
    lassign [bbox $diff] dx1 dy1 dx2 dy2
    set s {}; set d {}; set g {}
    foreach r $m1 {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $dy2 || $y2 <= $dy1} { lappend g $r } elseif {$x2 <= 0} { lappend s $r } else { lappend d $r }
    }
    set geo($name) [dict create diff [bbox $diff] strips [list [bbox $s] [bbox $d]] gate [bbox $g] extent [bbox $all]]
    return $name
}

# HEIGHTS
# Channel tracks are 0.42 apart and 0.40 from the metal1 of the rows on either
# side. A row's metal1 top and bottom follow from its devices' gate pads and strips.
set y 0.0
set chans {}         ;# per channel: list of {y nets}
set rows {}          ;# per row: kind side taps base devices
set i 0
while {$i < [llength $stack]} {
    set what [lindex $stack $i]
    if {$what eq "chan"} {
        set tracks {}
        set k 0
        foreach t [lindex $stack [incr i]] {
            lappend tracks [list [expr {$y - $edge - $k * $pitch}] $t]
            incr k
        }
        lappend chans $tracks
        set y [expr {$y - 2 * $edge - ($k - 1) * $pitch}]
    } else {
        lassign [lrange $stack [expr {$i + 1}] [expr {$i + 4}]] kind side taps devs
        incr i 4
        set top -1e9; set bot 1e9
        foreach dev $devs {
            lassign $dev name type w l
            set g $geo([device_cell $type $w $l $side])
            lassign [dict get $g diff] dx1 dy1 dx2 dy2
            foreach r [concat [dict get $g strips] [list [dict get $g gate]]] {
                set top [expr {max($top, [lindex $r 3] - $dy1)}]
                set bot [expr {min($bot, [lindex $r 1] - $dy1)}]
            }
        }
        set base [expr {$y - $top}]
        lappend rows [list $kind $side $taps $base $devs [expr {[llength $chans] - 1}]]
        set y [expr {$base + $bot}]
    }
    incr i
}
set height [expr {-$y}]

cellname create colread
load colread
box 0 0 0 0

# DEVICES, TAPS AND WELLS
# Each device: diffusion centred on cx, bottom on the row's baseline. A
# terminal is {net x y channel}: y is where its metal1 leaves the device.
set terms {}
set wells {}
foreach r $rows {
    lassign $r kind side taps base devs above
    set below [expr {$above + 1}]
    set ylo 1e9; set yhi -1e9
    foreach dev $devs {
        lassign $dev name type w l cx nets gate
        set cell [device_cell $type $w $l $side]
        set g $geo($cell)
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        set ox [expr {$cx - ($dx1 + $dx2) / 2.0}]
        set oy [expr {$base - $dy1}]
        box [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $cell child 0 0
        lassign [dict get $g extent] ex1 ey1 ex2 ey2
        set ylo [expr {min($ylo, $oy + $ey1)}]
        set yhi [expr {max($yhi, $oy + $ey2)}]
        foreach net $nets s [dict get $g strips] {
            lassign $s x1 y1 x2 y2
            set x [expr {$ox + ($x1 + $x2) / 2.0}]
            set span [list [expr {$oy + $y1}] [expr {$oy + $y2}] [expr {$ox + $x1}] [expr {$ox + $x2}]]
            if {$side eq "t"} {
                lappend terms [list $net $x [expr {$oy + $y1 + 0.05}] $below $span]
            } else {
                lappend terms [list $net $x [expr {$oy + $y2 - 0.05}] $above $span]
            }
        }
        lassign [dict get $g gate] x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2.0}]
        if {$side eq "t"} {
            lappend terms [list $gate $x [expr {$oy + $y2 - 0.05}] $above]
        } else {
            lappend terms [list $gate $x [expr {$oy + $y1 + 0.05}] $below]
        }
    }
    # taps: 0.42 wide, 0.42 tall, on the baseline; their metal1 joins the
    # supply track on the strip side
    set supply [dict get {p vdd n vss} $kind]
    foreach tx $taps {
        set diff [dict get {p nsubdiff n psubdiff} $kind]
        set x1 [expr {$tx - 0.21}]; set x2 [expr {$tx + 0.21}]
        set y1 $base; set y2 [expr {$base + 0.42}]
        rect $diff $x1 $y1 $x2 $y2
        rect ${diff}cont [expr {$tx - 0.085}] [expr {$y1 + 0.125}] [expr {$tx + 0.085}] [expr {$y2 - 0.125}]
        rect locali [expr {$tx - 0.085}] [expr {$y1 + 0.045}] [expr {$tx + 0.085}] [expr {$y2 - 0.045}]
        rect viali [expr {$tx - 0.085}] [expr {$y1 + 0.125}] [expr {$tx + 0.085}] [expr {$y2 - 0.125}]
        rect metal1 [expr {$tx - 0.115}] [expr {$y1 + 0.065}] [expr {$tx + 0.115}] [expr {$y2 - 0.065}]
        if {$side eq "t"} {
            lappend terms [list $supply $tx [expr {$y1 + 0.1}] $below]
        } else {
            lappend terms [list $supply $tx [expr {$y2 - 0.1}] $above]
        }
    }
    lappend wells [list $kind [expr {$ylo - 0.1}] [expr {$yhi + 0.1}]]
}
# an n-well over each p row, joined across the channel to a p row above it
set prev {}
foreach w $wells {
    lassign $w kind y1 y2
    if {$kind eq "p"} {
        if {[lindex $prev 0] eq "p"} { set y2 [lindex $prev 1] }
        rect nwell 0 $y1 $W $y2
    }
    set prev $w
}

# TRACKS AND STUBS
# A terminal drops on metal1 to the nearest track of its net in its channel.
proc track_y {c net from} {
    global chans
    set best {}
    foreach t [lindex $chans $c] {
        lassign $t y nets
        if {$net ni $nets} continue
        if {![llength $best] || abs($y - $from) < abs($best - $from)} { set best $y }
    }
    if {![llength $best]} { error "no track for $net in channel $c" }
    return $best
}
set m1 {}            ;# {net x1 y1 x2 y2} for the spacing check
set m2 {}
set reach {}         ;# {channel y net} -> x positions on the track
set stubx {}
proc addrect {var layer net x1 y1 x2 y2} {
    upvar #0 $var list
    lappend list [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect $layer $x1 $y1 $x2 $y2
}
proc via1 {net x y} {
    addrect m1 metal1 $net [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    addrect m2 metal2 $net [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}
proc via2 {net x y} {
    addrect m2 metal2 $net [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
foreach t $terms {
    lassign $t net x y c
    set ty [track_y $c $net $y]
    addrect m1 metal1 $net [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
    # a stub beside another of its net on the track shares that one's via
    set shared 0
    if {[dict exists $stubx [list $c $ty $net]]} {
        foreach other [dict get $stubx [list $c $ty $net]] { if {abs($other - $x) < 0.45} { set shared 1 } }
    }
    if {$shared} {
        addrect m1 metal1 $net [expr {$x - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$ty + 0.13}]
    } else {
        via1 $net $x $ty
    }
    dict lappend reach [list $c $ty $net] $x
    dict lappend stubx [list $c $ty $net] $x
}

# P-taps in channels, on the vss track, for the n rows that have no room for
# one (every n diffusion within 15 um of a tap)
set chantaps {3 vss {0.3 5.5} 8 vdd {0.45 5.35}}
foreach {c net xs} $chantaps {
    set diff [dict get {vss psubdiff vdd nsubdiff} $net]
    foreach x $xs {
        set ty [track_y $c $net 0]
        # a tap beside a stub of its net sits on that stub's via
        set key [list $c $ty $net]
        set shared 0
        if {[dict exists $stubx $key]} {
            foreach other [dict get $stubx $key] { if {abs($other - $x) < 0.45} { set x $other; set shared 1 } }
        }
        rect $diff [expr {$x - 0.21}] [expr {$ty - 0.21}] [expr {$x + 0.21}] [expr {$ty + 0.21}]
        rect ${diff}cont [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {$ty - 0.165}] [expr {$x + 0.085}] [expr {$ty + 0.165}]
        rect viali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
        if {!$shared} { via1 $net $x $ty }
        dict lappend reach $key $x
        dict lappend stubx $key $x
    }
}

# Pads of one net on one track closer than a pad and a space are joined.
dict for {key xs} $stubx {
    lassign $key c ty net
    set xs [lsort -real $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {$b - $a > 0.01 && $b - $a < 0.62} { addrect m1 metal1 $net $a [expr {$ty - 0.13}] $b [expr {$ty + 0.13}] }
    }
}

# SELECT LINES
# sel_s and sel_s_b change together with cal_l as a calibration read starts,
# so they swap sides twice on their way down: every pair line then runs
# beside each of them for about the same length. In a crossing channel the
# net that comes down on the right takes the top track to the jog, drops on
# metal1 and leaves on the bottom track to the left; the other net crosses
# on the middle track. {channel top middle bottom jog-x pads}: track
# indices; with pads out the via3 pads lie flat and reach towards the edge,
# which lets the tracks sit two apart where the pair's metal3 has ended.
set selx {1.62 4.18}
set crossings {
    7  1 4 7 2.9  tall
    14 4 6 8 2.26 out
}
set only {}          ;# {net x channel} -> the one track a vertical joins there
set flatpads {}      ;# {net x channel} -> direction of a flat via3 pad
set left sel_s_b; set right sel_s
set c1 4
foreach {c k middle bottom jog side} [concat $crossings {17 {} {} {} {} {}}] {
    lappend verticals metal4 $left [lindex $selx 0] $c1 $c metal4 $right [lindex $selx 1] $c1 $c
    if {$k eq ""} break
    dict set only [list $right [lindex $selx 1] $c] $k
    dict set only [list $left [lindex $selx 0] $c] $middle
    dict set only [list $left [lindex $selx 1] $c] $middle
    dict set only [list $right [lindex $selx 0] $c] $bottom
    if {$side eq "out"} {
        foreach net [list $left $right] {
            foreach x $selx dir {-1 1} { dict set flatpads [list $net $x $c] $dir }
        }
    }
    set ytop [lindex $chans $c $k 0]
    set ybottom [lindex $chans $c $bottom 0]
    via1 $right $jog $ytop
    via1 $right $jog $ybottom
    addrect m1 metal1 $right [expr {$jog - 0.07}] $ytop [expr {$jog + 0.07}] $ybottom
    dict lappend reach [list $c $ytop $right] $jog
    dict lappend reach [list $c $ybottom $right] $jog
    lassign [list $right $left] left right
    set c1 $c
}
proc via3flat {x y dir} {
    rect metal3 [expr {$dir > 0 ? $x - 0.19 : $x - 0.55}] [expr {$y - 0.19}] [expr {$dir > 0 ? $x + 0.55 : $x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# VERTICAL LINES
# {layer net x first-channel last-channel}: joins the net's tracks in every
# channel from the first to the last at x.
set verticals [concat {
    metal4 bl       2.26  1  8
    metal4 blb      3.54  1  8
    metal4 l_out    0.34  0 12
    metal4 l_outb   5.46  0 12
    metal3 s_out    0.98  4 12
    metal3 s_outb   4.82  4 12
    metal1 tail_l   2.9   2  3
    metal1 tail_s   2.9   3  5
    metal4 pg_l_b   2.9   0 11
    metal1 pg_s_b   2.9   9 11
    metal3 qbi      2.26 11 15
    metal3 qi       3.54 11 15
    metal3 q        2.9  13 15
} $verticals]
foreach {layer net x c1 c2} $verticals {
    set ys {}
    for {set c $c1} {$c <= $c2} {incr c} {
        set first [llength $ys]
        set k -1
        foreach t [lindex $chans $c] {
            incr k
            lassign $t ty nets
            if {$net ni $nets} continue
            set key [list $net $x $c]
            if {[dict exists $only $key] && [dict get $only $key] != $k} continue
            lappend ys $ty
            dict lappend reach [list $c $ty $net] $x
            set near {}
            foreach t $terms {
                lassign $t tn tx
                if {$tn eq $net && abs($tx - $x) < 0.45 && [track_y [lindex $t 3] $net [lindex $t 2]] == $ty && [lindex $t 3] == $c} { lappend near $tx }
            }
            switch $layer {
                metal1 {
                    if {[llength $near]} {
                        foreach tx $near { addrect m1 metal1 $net $x [expr {$ty - 0.13}] $tx [expr {$ty + 0.13}] }
                    } else {
                        via1 $net $x $ty
                    }
                }
                metal3 { via2 $net $x $ty }
                metal4 {
                    via2 $net $x $ty
                    if {[dict exists $flatpads $key]} { via3flat $x $ty [dict get $flatpads $key] } else { via3 $x $ty }
                }
            }
        }
        # two via3 pads of one channel are joined on metal3
        if {$layer eq "metal4" && [llength $ys] > 1} {
            set here [lrange $ys $first end]
            if {[llength $here] > 1} {
                rect metal3 [expr {$x - 0.17}] [tcl::mathfunc::min {*}$here] [expr {$x + 0.17}] [tcl::mathfunc::max {*}$here]
            }
        }
    }
    if {[llength $ys] < 2} continue
    set w [dict get {metal1 0.14 metal3 0.3 metal4 0.3} $layer]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    # a metal1 line fills the gap to the strips of its own net that it passes
    if {$layer eq "metal1"} {
        foreach t $terms {
            lassign $t tn tx ty tc span
            if {$tn ne $net || abs($tx - $x) >= 0.45 || ![llength $span]} continue
            lassign $span sy1 sy2 sx1 sx2
            if {$sy2 < $y1 || $sy1 > $y2} continue
            addrect m1 metal1 $net [expr {min($x, $sx1)}] $sy1 [expr {max($x, $sx2)}] $sy2
        }
    }
    if {$layer eq "metal1"} {
        addrect m1 metal1 $net [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
    } else {
        rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
    }
}
# TRIM OF THE SELECT LINES
# The crossings leave l_out beside sel_s a little longer than beside
# sel_s_b. A metal4 stub of sel_s_b over the s_out slot, above the point
# where s_out starts, evens l_out; its length was set on the extracted
# coupling. A vss stub as long in the mirror slot, hung from the vss track
# above, gives l_outb the same load.
set stub 4.0
set ty [lindex $chans 4 0 0]
via2 sel_s_b 0.98 $ty
via3flat 0.98 $ty -1
rect metal3 0.98 [expr {$ty - 0.19}] 1.62 [expr {$ty + 0.19}]
rect metal4 0.83 $ty 1.13 [expr {$ty + $stub}]
set ty [lindex $chans 3 1 0]
via2 vss 4.82 $ty
via3 4.82 $ty
rect metal4 4.67 [expr {$ty - $stub}] 4.97 $ty

# bl and blb run through the cell on metal4
foreach {net x} {bl 2.26 blb 3.54} { rect metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] -$height }

# TRIMS
# {channel track net x}: the net's track reaches on to x. The s_out stub
# runs on under sel_s_b in the pch_b channel and evens the small pair's
# coupling to the select lines; its length was set on the extracted coupling.
# The pass-gate enable stubs make those tracks mirror images about the axis.
set trims {
    7 5 s_out 4.5
    11 2 pg_s_b 3.71
    11 3 pg_l_b 1.09
}
foreach {c k net x} $trims {
    set ty [lindex $chans $c $k 0]
    if {$net ni [lindex $chans $c $k 1]} { error "trim: $net has no track $k in channel $c" }
    dict lappend reach [list $c $ty $net] $x
}

dict for {key xs} $reach {
    lassign $key c ty net
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in $globals} { set x1 0; set x2 $W }
    addrect m2 metal2 $net $x1 [expr {$ty - 0.14}] $x2 [expr {$ty + 0.14}]
}

# SPACING CHECK
# Different nets on metal1 or metal2 closer than 0.14 um stop the script.
set clashes 0
foreach layer {m1 m2} {
    set list [lsort -real -index 1 [set $layer]]
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] nb bx1 by1 bx2 by2
            if {$bx1 >= $ax2 + 0.14} break
            if {$na eq $nb} continue
            if {$by1 < $ay2 + 0.14 - 1e-6 && $ay1 < $by2 + 0.14 - 1e-6 && $bx1 < $ax2 + 0.14 - 1e-6} {
                puts "too close on $layer: $na [lrange [lindex $list $i] 1 end] and $nb [lrange [lindex $list $j] 1 end]"
                incr clashes
            }
        }
    }
}
if {$clashes} { error "$clashes metal spacing clashes between nets" }

# LABELS
# Ports on metal2 tracks (bl and blb on their metal4), in the order of the
# schematic. vdd and vss are labelled on every piece: the level above joins
# them. Internal nets that benches probe or set are labelled too.
set ports {bl blb pch_b pge sae sel cal_l q vdd vss}
set probed {l_out l_outb s_out s_outb qi pg_s_b pg_l_b sel_s sel_s_b}
proc put_label {net layer x y index} {
    box [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    }
}
set index 0
foreach net [concat $ports $probed] {
    if {$net in $ports} { incr index; set i $index } else { set i 0 }
    if {$net in {bl blb}} {
        put_label $net metal4 [dict get {bl 2.26 blb 3.54} $net] -0.2 $i
        continue
    }
    foreach key [lsort -real -decreasing -index 1 [dict keys $reach]] {
        lassign $key c ty n
        if {$n ne $net} continue
        set xs [dict get $reach $key]
        set x [expr {$net in $globals ? $W / 2.0 : ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        put_label $net metal2 $x $ty $i
        if {$net ni {vdd vss}} break
    }
}

# The array's pitch must hold the drawn cell.
if {$W > $column_pitch_um} { error "colread is $W um wide, more than the column pitch of $column_pitch_um um" }

puts [format "colread: %d rows, width %.2f um, height %.2f um" [llength $rows] $W $height]
save colread
quit -noprompt
