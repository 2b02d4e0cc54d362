# Draws colread, one column of the read path, from the kit's device generators.
#
# Usage, from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/colread.tcl
# writes build/layout/colread.mag and one cell a device size beside it.

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
snap internal

# DEVICES, TOP TO BOTTOM
# name type w l drain gate source; type n, p or ph (hvt). Every power
# connection is on the source side, which faces the rail. Groups alternate
# between PMOS and NMOS. Dummies (dum) have every terminal on vss.
set groups {
    p {
        {xpre/XPBL    ph 0.5  0.15 bl      pch_b   vdd}
        {xpre/XPEQ    ph 0.42 0.15 bl      pch_b   blb}
        {xpre/XPBLB   ph 0.5  0.15 blb     pch_b   vdd}
        {xsal/XPGL    p  0.84 0.15 l_out   pg_l_b  bl}
        {xsal/XPGR    p  0.84 0.15 l_outb  pg_l_b  blb}
        {xsas/XPGL    p  0.42 0.15 s_out   pg_s_b  bl}
        {xsas/XPGR    p  0.42 0.15 s_outb  pg_s_b  blb}
        {xsel/XPGL1   p  0.42 0.15 pg_l_b  pge     vdd}
        {xsel/XPGL2   ph 0.42 0.15 pg_l_b  xsel/sel_s_b vdd}
        {xsel/XPGS1   p  0.42 0.15 pg_s_b  pge     vdd}
        {xsel/XPGS2   ph 0.42 0.15 pg_s_b  sel_s   vdd}
        {xsal/XPSL    ph 0.42 0.15 xsal/npl sae_l  vdd}
        {xsal/XPPL    ph 0.42 0.15 l_out   pch_b   xsal/npl}
        {xsal/XPPR    ph 0.42 0.15 l_outb  pch_b   xsal/npr}
        {xsal/XPSR    ph 0.42 0.15 xsal/npr sae_l  vdd}
        {xsal/XPL1    p  0.5  0.3  l_out   l_outb  vdd}
        {xsal/XPR1    p  0.5  0.3  l_outb  l_out   vdd}
        {xsal/XPR2    p  0.5  0.3  l_outb  l_out   vdd}
        {xsal/XPL2    p  0.5  0.3  l_out   l_outb  vdd}
        {xsas/XPL     p  0.42 0.15 s_out   s_outb  vdd}
        {xsas/XPR     p  0.42 0.15 s_outb  s_out   vdd}
        {xsas/XPSL    ph 0.42 0.15 xsas/npl sae_s  vdd}
        {xsas/XPPL    ph 0.42 0.15 s_out   pch_b   xsas/npl}
        {xsas/XPPR    ph 0.42 0.15 s_outb  pch_b   xsas/npr}
        {xsas/XPSR    ph 0.42 0.15 xsas/npr sae_s  vdd}
    }
    n {
        {xsel/XNGL1   n  0.42 0.15 pg_l_b  pge     xsel/ngl}
        {xsel/XNGL2   n  0.42 0.15 xsel/ngl xsel/sel_s_b vss}
        {xsel/XNGS1   n  0.42 0.15 pg_s_b  pge     xsel/ngs}
        {xsel/XNGS2   n  0.42 0.15 xsel/ngs sel_s  vss}
        {xsal/dum1    n  1.0  0.5  vss     vss     vss}
        {xsal/XNL1    n  1.0  0.5  l_out   l_outb  xsal/tail}
        {xsal/XNR1    n  1.0  0.5  l_outb  l_out   xsal/tail}
        {xsal/XNR2    n  1.0  0.5  l_outb  l_out   xsal/tail}
        {xsal/XNL2    n  1.0  0.5  l_out   l_outb  xsal/tail}
        {xsal/dum2    n  1.0  0.5  vss     vss     vss}
        {xsal/XNT1    n  1.0  0.15 xsal/tail sae_l vss}
        {xsal/XNT2    n  1.0  0.15 xsal/tail sae_l vss}
        {xsas/XNT     n  0.84 0.15 xsas/tail sae_s vss}
        {xsas/dum1    n  0.5  0.4  vss     vss     vss}
        {xsas/XNL1    n  0.5  0.4  s_out   s_outb  xsas/tail}
        {xsas/XNR1    n  0.5  0.4  s_outb  s_out   xsas/tail}
        {xsas/XNR2    n  0.5  0.4  s_outb  s_out   xsas/tail}
        {xsas/XNL2    n  0.5  0.4  s_out   s_outb  xsas/tail}
        {xsas/dum2    n  0.5  0.4  vss     vss     vss}
        {xlat/XNA4    n  0.42 0.15 xlat/na2 l_out  vss}
        {xlat/XNB4    n  0.42 0.15 xlat/nb2 l_outb vss}
        {xlat/XNA3    n  0.42 0.15 xlat/fa xlat/sel_s_b xlat/na2}
        {xlat/XNB3    n  0.42 0.15 xlat/fb xlat/sel_s_b xlat/nb2}
        {xlat/XNA2    n  0.42 0.15 xlat/na1 s_out  vss}
        {xlat/XNB2    n  0.42 0.15 xlat/nb1 s_outb vss}
        {xlat/XNA1    n  0.42 0.15 xlat/fa sel_s   xlat/na1}
        {xlat/XNB1    n  0.42 0.15 xlat/fb sel_s   xlat/nb1}
    }
    p {
        {xlat/XPA4    ph 0.84 0.15 xlat/fa l_out   xlat/pa1}
        {xlat/XPB4    ph 0.84 0.15 xlat/fb l_outb  xlat/pb1}
        {xlat/XPA3    ph 0.84 0.15 xlat/fa xlat/sel_s_b xlat/pa1}
        {xlat/XPB3    ph 0.84 0.15 xlat/fb xlat/sel_s_b xlat/pb1}
        {xlat/XPA2    ph 0.84 0.15 xlat/pa1 s_out  vdd}
        {xlat/XPB2    ph 0.84 0.15 xlat/pb1 s_outb vdd}
        {xlat/XPA1    ph 0.84 0.15 xlat/pa1 sel_s  vdd}
        {xlat/XPB1    ph 0.84 0.15 xlat/pb1 sel_s  vdd}
        {xlat/XPSI    ph 0.42 0.15 xlat/sel_s_b sel_s vdd}
        {xsel/XPO1    ph 0.84 0.15 xsel/no sel     vdd}
        {xsel/XPO2    ph 0.84 0.15 xsel/sel_s_b cal_l xsel/no}
    }
    n {
        {xlat/XNSI    n  0.42 0.15 xlat/sel_s_b sel_s vss}
        {xsel/XNO1    n  0.42 0.15 xsel/sel_s_b sel vss}
        {xsel/XNO2    n  0.42 0.15 xsel/sel_s_b cal_l vss}
        {xsel/XNS     n  0.42 0.15 sel_s   xsel/sel_s_b vss}
    }
    p {
        {xsel/XPS     ph 0.84 0.15 sel_s   xsel/sel_s_b vdd}
        {xsel/XPES2   ph 0.42 0.15 xsel/sae_s_b sel_s vdd}
        {xsel/XPES1   ph 0.42 0.15 xsel/sae_s_b sae vdd}
        {xsel/XPIS    p  1.0  0.15 sae_s   xsel/sae_s_b vdd}
    }
    n {
        {xsel/XNIS    n  0.5  0.15 sae_s   xsel/sae_s_b vss}
        {xsel/XNES1   n  0.42 0.15 xsel/sae_s_b sae xsel/nes}
        {xsel/XNES2   n  0.42 0.15 xsel/nes sel_s  vss}
        {xsel/XNEL2   n  0.42 0.15 xsel/nel xsel/sel_s_b vss}
        {xsel/XNEL1   n  0.42 0.15 xsel/sae_l_b sae xsel/nel}
        {xsel/XNIL    n  1.0  0.15 sae_l   xsel/sae_l_b vss}
    }
    p {
        {xsel/XPIL    p  2.0  0.15 sae_l   xsel/sae_l_b vdd}
        {xsel/XPEL1   ph 0.42 0.15 xsel/sae_l_b sae vdd}
        {xsel/XPEL2   ph 0.42 0.15 xsel/sae_l_b xsel/sel_s_b vdd}
        {xlat/XPSB2   ph 0.42 0.15 xlat/set_b xlat/fb vdd}
        {xlat/XPSB1   ph 0.42 0.15 xlat/set_b sae vdd}
    }
    n {
        {xlat/XNSB1   n  0.42 0.15 xlat/set_b sae  xlat/nsb}
        {xlat/XNSB2   n  0.42 0.15 xlat/nsb xlat/fb vss}
        {xlat/XNRB2   n  0.42 0.15 xlat/nrb xlat/fa vss}
        {xlat/XNRB1   n  0.42 0.15 xlat/reset_b sae xlat/nrb}
    }
    p {
        {xlat/XPRB1   ph 0.42 0.15 xlat/reset_b sae vdd}
        {xlat/XPRB2   ph 0.42 0.15 xlat/reset_b xlat/fa vdd}
        {xlat/XPQB1   ph 0.84 0.15 xlat/qbi xlat/reset_b vdd}
        {xlat/XPQB2   ph 0.42 0.15 xlat/qbi qi     vdd}
        {xlat/XPQ2    ph 0.42 0.15 qi      xlat/qbi vdd}
        {xlat/XPQ1    ph 0.84 0.15 qi      xlat/set_b vdd}
        {xlat/XPOUT   ph 1.0  0.15 q       xlat/qbi vdd}
    }
    n {
        {xlat/XNQ1    n  0.64 0.15 qi      xlat/set_b xlat/nq}
        {xlat/XNQ2    n  0.64 0.15 xlat/nq xlat/qbi vss}
        {xlat/XNQB2   n  0.64 0.15 xlat/nqb qi     vss}
        {xlat/XNQB1   n  0.64 0.15 xlat/qbi xlat/reset_b xlat/nqb}
        {xlat/XNOUT   n  0.5  0.15 q       xlat/qbi vss}
    }
}

set ports {bl blb pch_b pge sae sel cal_l q vdd vss}
set probed {sae_l sae_s l_out l_outb s_out s_outb qi}

# RULES AND PLACES (um)
set devgap 0.2       ;# pad to pad between devices
set groupgap 1.0     ;# between a PMOS and an NMOS group
set sdrop 0.30       ;# source stub below the diffusion
set xdiff 0.95       ;# left diffusion edge of every device
set xtrack0 2.30     ;# first signal track
set pitch 0.34
set railx1 0.66      ;# m1 rail x 0 to railx1; m2 vss at 0..0.26, vdd at 0.40..0.66

proc u {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# DEVICE CELLS
# One cell a size, drawn by the kit's generator without guard ring, gate
# contact on top. Its terminal shapes are read back from the saved file.
proc device_cell {type w l} {
    global geometry
    set name [string map {. p} "${type}_${w}_${l}"]
    if {[info exists geometry($name)]} { return $name }
    set gen [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 ph sky130_fd_pr__pfet_01v8_hvt} $type]
    set par [sky130::${gen}_defaults]
    dict set par w $w
    dict set par l $l
    dict set par guard 0
    dict set par topc 1
    dict set par botc 0
    cellname create $name
    load $name
    sky130::${gen}_draw $par
    save $name
    set geometry($name) [read_geometry $name.mag]
    return $name
}

proc read_geometry {file} {
    set fd [open $file]
    set layer ""
    set diff {}
    set metal {}
    set all {}
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer eq "checkpaint"} continue
        if {$layer in {ndiff pdiff nmos pmos pmoshvt}} { lappend diff $r }
        if {$layer eq "metal1"} { lappend metal $r }
        if {$layer ni {nwell pwell hvtp}} { lappend all $r }
    }
    close $fd
    set d [bbox $diff]
    lassign $d dx1 dy1 dx2 dy2
    set s {}; set dr {}; set g {}
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $dy2} { lappend g $r } elseif {$x2 <= 0} { lappend s $r } else { lappend dr $r }
    }
    return [dict create diff $d source [bbox $s] drain [bbox $dr] gate [bbox $g] extent [bbox $all]]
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

# PLACEMENT
set specs {}
foreach {kind list} $groups {
    foreach dev $list {
        lassign $dev name type w l
        device_cell $type $w $l
    }
}

cellname create colread
load colread
box 0 0 0 0

set y 0.0
set first 1
set terminals {}     ;# net -> list of {y x side}
set devices {}
set groupspans {}
foreach {kind list} $groups {
    if {!$first} { set y [expr {$y - $groupgap}] }
    set first 0
    set top $y
    foreach dev $list {
        lassign $dev name type w l drain gate source
        set cell [string map {. p} "${type}_${w}_${l}"]
        set geo $geometry($cell)
        lassign [dict get $geo diff] dx1 dy1 dx2 dy2
        lassign [dict get $geo extent] ex1 ey1 ex2 ey2
        lassign [dict get $geo gate] gx1 gy1 gx2 gy2
        set localtop [expr {max($ey2, $gy2)}]
        set localbottom [expr {min($ey1, $dy1 - $sdrop - 0.13)}]
        set ox [expr {$xdiff - $dx1}]
        set oy [expr {$y - $devgap - $localtop}]
        if {$y == $top} { set oy [expr {$y - $localtop}] }
        box [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $cell child 0 0
        lappend devices [list $name $kind $ox $oy $geo $drain $gate $source]
        set y [expr {$oy + $localbottom}]
    }
    lappend groupspans [list $kind $top $y]
}
set bottom $y

# TERMINAL STUBS
# Source stub below the diffusion, drain stub at mid diffusion, gate stub at
# the contact. Power goes left to the rail, signals right to their track.
proc stub_points {dev} {
    global sdrop
    lassign $dev name kind ox oy geo drain gate source
    lassign [dict get $geo diff] dx1 dy1 dx2 dy2
    lassign [dict get $geo source] sx1 sy1 sx2 sy2
    lassign [dict get $geo drain] rx1 ry1 rx2 ry2
    lassign [dict get $geo gate] gx1 gy1 gx2 gy2
    set sy [expr {$oy + $dy1 - $sdrop}]
    set ry [expr {$oy + ($dy1 + $dy2) / 2.0}]
    set gy [expr {$oy + ($gy1 + $gy2) / 2.0}]
    return [list \
        source $source $sy [expr {$ox + $sx1}] [expr {$ox + $sx2}] \
        drain $drain $ry [expr {$ox + $rx1}] [expr {$ox + $rx2}] \
        gate $gate $gy [expr {$ox + $gx1}] [expr {$ox + $gx2}]]
}

set nets {}
foreach dev $devices {
    foreach {term net ty tx1 tx2} [stub_points $dev] {
        if {$net in {vdd vss}} continue
        dict lappend nets $net $ty
    }
}

# TRACKS
# Left-edge assignment on metal2, one net a track segment.
set order {}
dict for {net ys} $nets {
    lappend order [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set order [lsort -real -index 1 $order]
set tracks {}        ;# lowest free y of each track, going down
set trackof {}
set spans {}
foreach item [lsort -real -decreasing -index 2 $order] {
    lassign $item net ylo yhi
    set t 0
    while {$t < [llength $tracks] && [lindex $tracks $t] < $yhi + 0.16 + 0.14} { incr t }
    if {$t == [llength $tracks]} { lappend tracks 0 }
    lset tracks $t [expr {$ylo - 0.16}]
    dict set trackof $net $t
    dict set spans $net [list [expr {$ylo - 0.16}] [expr {$yhi + 0.16}]]
}

# The bitlines and the amplifier outputs run at the right in the order
# shield, s_out, l_out, bl, blb, l_outb, s_outb, shield, so that the
# two sides of each pair see mirrored neighbours over the same length. An
# early cut with these tracks packed among the others coupled 6.7 fF of pge
# onto l_outb alone and 2.3 fF of pg_l_b onto blb alone.
proc common_span {a b} {
    global spans
    lassign [dict get $spans $a] a1 a2
    lassign [dict get $spans $b] b1 b2
    return [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
}
set outputs {l_out l_outb s_out s_outb bl blb}
set lspan [common_span l_out l_outb]
set sspan [common_span s_out s_outb]
set bspan [common_span bl blb]
set ylo [expr {min([lindex $lspan 0], [lindex $sspan 0], [lindex $bspan 0])}]
set yhi [expr {max([lindex $lspan 1], [lindex $sspan 1], [lindex $bspan 1])}]
set tracks {}
set trackof [dict create]
set spans2 [dict create]
foreach item [lsort -real -decreasing -index 2 $order] {
    lassign $item net y1 y2
    if {$net in $outputs} continue
    set t 0
    while {$t < [llength $tracks] && [lindex $tracks $t] < $y2 + 0.16 + 0.14} { incr t }
    if {$t == [llength $tracks]} { lappend tracks 0 }
    lset tracks $t [expr {$y1 - 0.16}]
    dict set trackof $net $t
    dict set spans2 $net [dict get $spans $net]
}
set shield [llength $tracks]
foreach {net t span} [list s_out 1 $sspan l_out 2 $lspan bl 3 $bspan blb 4 $bspan l_outb 5 $lspan s_outb 6 $sspan] {
    dict set trackof $net [expr {$shield + $t}]
    dict set spans2 $net $span
}
set spans $spans2
set ntracks [expr {$shield + 8}]

proc trackx {t} {
    global xtrack0 pitch
    return [expr {$xtrack0 + $t * $pitch}]
}

dict for {net span} $spans {
    set x [trackx [dict get $trackof $net]]
    lassign $span y1 y2
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

foreach dev $devices {
    lassign $dev name kind ox oy geo
    lassign [dict get $geo diff] dx1 dy1 dx2 dy2
    lassign [dict get $geo source] sx1 sy1 sx2 sy2
    foreach {term net ty tx1 tx2} [stub_points $dev] {
        if {$term eq "source"} {
            rect metal1 $tx1 [expr {$ty - 0.07}] $tx2 [expr {$oy + $dy1 + 0.01}]
        }
        if {$net in {vdd vss}} {
            rect metal1 0 [expr {$ty - 0.07}] [expr {$tx2}] [expr {$ty + 0.07}]
            continue
        }
        set x [trackx [dict get $trackof $net]]
        set xend [expr {$x + 0.16}]
        # Every stub of the paired nets runs to the far track of the group, so
        # that both sides of a pair carry the same metal1 and the same crossings.
        if {$net in $outputs} { set xend [expr {[trackx [expr {$shield + 6}]] + 0.16}] }
        rect metal1 $tx1 [expr {$ty - 0.07}] $xend [expr {$ty + 0.07}]
        rect metal1 [expr {$x - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$ty + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    }
    # A dummy's source and drain are tied by one solid block, because a ring
    # of metal1 around the channel would leave a hole below the minimum area.
    if {[lindex $dev 5] eq "vss"} {
        lassign [dict get $geo drain] rx1 ry1 rx2 ry2
        set sy [expr {$oy + $dy1 - $sdrop}]
        rect metal1 0 [expr {$sy - 0.07}] [expr {$ox + $rx2}] [expr {$oy + ($dy1 + $dy2) / 2.0 + 0.07}]
    }
}

# WELLS, TAPS AND RAILS
set xwell [expr {$xdiff + 1.08 + 0.35}]
foreach span $groupspans {
    lassign $span kind top bot
    set t [expr {$top - 0.1}]
    set b [expr {$bot + 0.1}]
    if {$kind eq "p"} {
        rect nwell -0.2 [expr {$top + 0.3}] $xwell [expr {$bot - 0.3}]
        rect nsubdiff 0.12 $b 0.54 $t
        rect nsubdiffcont 0.245 [expr {$b + 0.12}] 0.415 [expr {$t - 0.12}]
        set railx 0.53
    } else {
        rect psubdiff 0.12 $b 0.54 $t
        rect psubdiffcont 0.245 [expr {$b + 0.12}] 0.415 [expr {$t - 0.12}]
        set railx 0.13
    }
    rect locali 0.2 [expr {$b + 0.04}] 0.46 [expr {$t - 0.04}]
    rect viali 0.245 [expr {$b + 0.12}] 0.415 [expr {$t - 0.12}]
    rect metal1 0 [expr {$top + 0.05}] $railx1 [expr {$bot - 0.05}]
    set mid [expr {($top + $bot) / 2.0}]
    rect via1 [expr {$railx - 0.13}] [expr {$mid - 0.13}] [expr {$railx + 0.13}] [expr {$mid + 0.13}]
}
rect metal2 0 0.2 0.26 [expr {$bottom - 0.2}]

foreach t {0 7} {
set x [trackx [expr {$shield + $t}]]
rect metal2 [expr {$x - 0.07}] $ylo [expr {$x + 0.07}] $yhi
foreach span $groupspans {
    set gap [expr {[lindex $span 2] - $groupgap / 2.0}]
    if {$gap < $ylo || $gap > $yhi} continue
    rect metal1 0 [expr {$gap - 0.16}] [expr {$x + 0.16}] [expr {$gap + 0.16}]
    rect via1 0 [expr {$gap - 0.13}] 0.26 [expr {$gap + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$gap - 0.16}] [expr {$x + 0.13}] [expr {$gap + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$gap - 0.13}] [expr {$x + 0.13}] [expr {$gap + 0.13}]
}
}
rect metal2 0.40 0.2 0.66 [expr {$bottom - 0.2}]

# LABELS
proc pin {net x y index} {
    box [u $x] [u $y] [u $x] [u $y]
    label $net c metal2
    if {$index > 0} {
        port make $index
        port use signal
    }
}
set index 0
foreach net $ports {
    incr index
    if {$net eq "vss"} { pin vss 0.13 0.0 $index; continue }
    if {$net eq "vdd"} { pin vdd 0.53 0.0 $index; continue }
    lassign [dict get $spans $net] y1 y2
    pin $net [trackx [dict get $trackof $net]] [expr {$y2 - 0.015}] $index
}
foreach net $probed {
    lassign [dict get $spans $net] y1 y2
    pin $net [trackx [dict get $trackof $net]] [expr {$y2 - 0.015}] 0
}

puts "colread: $ntracks tracks, width [expr {[trackx [expr {$ntracks - 1}]] + 0.13}] um, height [expr {-$bottom}] um"
save colread
quit -noprompt
