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

# ROWS, TOP TO BOTTOM
# Each row holds one device kind, p (with hvt) or n, and lists its devices from
# left to right as {name type w l left gate right}; type n, p or ph (hvt).
# Dummies (dum) have every terminal on vss. The large amplifier sits at the top
# under the bitline row, the output latch's input gates in the middle and the
# small amplifier below them, so each amplifier's nodes stay within a few rows.
set rows {
    n {
        {xsel/XNGS2   n  0.42 0.15 vss     sel_s   xsel/ngs}
        {xsel/XNGS1   n  0.42 0.15 xsel/ngs pge    pg_s_b}
        {xsel/XNES2   n  0.42 0.15 vss     sel_s   xsel/nes}
        {xsel/XNES1   n  0.42 0.15 xsel/nes sae    xsel/sae_s_b}
        {xsel/XNIS    n  0.5  0.15 vss     xsel/sae_s_b sae_s}
        {xsel/XNO1    n  0.42 0.15 xsel/sel_s_b sel vss}
        {xsel/XNO2    n  0.42 0.15 vss     cal_l   xsel/sel_s_b}
        {xsel/XNS     n  0.42 0.15 sel_s   xsel/sel_s_b vss}
        {xsel/XNIL    n  1.0  0.15 sae_l   xsel/sae_l_b vss}
        {xsel/XNEL1   n  0.42 0.15 xsel/sae_l_b sae xsel/nel}
        {xsel/XNEL2   n  0.42 0.15 xsel/nel xsel/sel_s_b vss}
        {xsel/XNGL1   n  0.42 0.15 pg_l_b  pge     xsel/ngl}
        {xsel/XNGL2   n  0.42 0.15 xsel/ngl xsel/sel_s_b vss}
    }
    p {
        {xsel/XPGS2   ph 0.42 0.15 vdd     sel_s   pg_s_b}
        {xsel/XPGS1   p  0.42 0.15 pg_s_b  pge     vdd}
        {xsel/XPES2   ph 0.42 0.15 vdd     sel_s   xsel/sae_s_b}
        {xsel/XPES1   ph 0.42 0.15 xsel/sae_s_b sae vdd}
        {xsel/XPIS    p  1.0  0.15 vdd     xsel/sae_s_b sae_s}
        {xsel/XPO1    ph 0.84 0.15 vdd     sel     xsel/no}
        {xsel/XPO2    ph 0.84 0.15 xsel/no cal_l   xsel/sel_s_b}
        {xsel/XPS     ph 0.84 0.15 vdd     xsel/sel_s_b sel_s}
        {xsel/XPIL    p  2.0  0.15 sae_l   xsel/sae_l_b vdd}
        {xsel/XPEL1   ph 0.42 0.15 vdd     sae     xsel/sae_l_b}
        {xsel/XPEL2   ph 0.42 0.15 xsel/sae_l_b xsel/sel_s_b vdd}
        {xsel/XPGL1   p  0.42 0.15 vdd     pge     pg_l_b}
        {xsel/XPGL2   ph 0.42 0.15 pg_l_b  xsel/sel_s_b vdd}
    }
    p {
        {xsas/XPSL    p  0.84 0.15 vdd     sae_s   xsas/npl}
        {xsas/XPPL    p  0.84 0.15 xsas/npl pch_b  s_out}
        {xsas/XPPR    p  0.84 0.15 s_outb  pch_b   xsas/npr}
        {xsas/XPSR    p  0.84 0.15 xsas/npr sae_s  vdd}
        {xpre/XPBL    ph 0.5  0.15 vdd     pch_b   bl}
        {xpre/XPEQ    ph 0.42 0.15 bl      pch_b   blb}
        {xpre/XPBLB   ph 0.5  0.15 blb     pch_b   vdd}
        {xsal/XPSL    p  0.84 0.15 vdd     sae_l   xsal/npl}
        {xsal/XPPL    p  0.84 0.15 xsal/npl pch_b  l_out}
        {xsal/XPPR    p  0.84 0.15 l_outb  pch_b   xsal/npr}
        {xsal/XPSR    p  0.84 0.15 xsal/npr sae_l  vdd}
    }
    p {
        {xsas/XPGL    p  0.42 0.15 bl      pg_s_b  s_out}
        {xsas/XPL     p  0.42 0.15 vdd     s_outb  s_out}
        {xsas/XPR     p  0.42 0.15 s_outb  s_out   vdd}
        {xsas/XPGR    p  0.42 0.15 s_outb  pg_s_b  blb}
        {xsal/XPGL    p  0.84 0.15 bl      pg_l_b  l_out}
        {xsal/XPL1    p  0.5  0.3  vdd     l_outb  l_out}
        {xsal/XPR1    p  0.5  0.3  l_outb  l_out   vdd}
        {xsal/XPR2    p  0.5  0.3  vdd     l_out   l_outb}
        {xsal/XPL2    p  0.5  0.3  l_out   l_outb  vdd}
        {xsal/XPGR    p  0.84 0.15 l_outb  pg_l_b  blb}
    }
    n {
        {xsas/dum1    n  0.5  0.4  vss     vss     vss}
        {xsas/XNL1    n  0.5  0.4  s_out   s_outb  xsas/tail}
        {xsas/XNR1    n  0.5  0.4  xsas/tail s_out s_outb}
        {xsas/XNR2    n  0.5  0.4  s_outb  s_out   xsas/tail}
        {xsas/XNL2    n  0.5  0.4  xsas/tail s_outb s_out}
        {xsas/dum2    n  0.5  0.4  vss     vss     vss}
        {xsal/dum1    n  1.0  0.5  vss     vss     vss}
        {xsal/XNL1    n  1.0  0.5  l_out   l_outb  xsal/tail}
        {xsal/XNR1    n  1.0  0.5  xsal/tail l_out l_outb}
        {xsal/XNR2    n  1.0  0.5  l_outb  l_out   xsal/tail}
        {xsal/XNL2    n  1.0  0.5  xsal/tail l_outb l_out}
        {xsal/dum2    n  1.0  0.5  vss     vss     vss}
    }
    n {
        {xsas/XNT     n  0.84 0.15 vss     sae_s   xsas/tail}
        {xlat/XNA2    n  0.42 0.15 vss     s_out   xlat/na1}
        {xlat/XNA1    n  0.42 0.15 xlat/na1 sel_s  xlat/fa}
        {xlat/XNB1    n  0.42 0.15 xlat/fb sel_s   xlat/nb1}
        {xlat/XNB2    n  0.42 0.15 xlat/nb1 s_outb vss}
        {xlat/XNSI    n  0.42 0.15 xlat/sel_s_b sel_s vss}
        {xlat/XNA4    n  0.42 0.15 vss     l_out   xlat/na2}
        {xlat/XNA3    n  0.42 0.15 xlat/na2 xlat/sel_s_b xlat/fa}
        {xlat/XNB3    n  0.42 0.15 xlat/fb xlat/sel_s_b xlat/nb2}
        {xlat/XNB4    n  0.42 0.15 xlat/nb2 l_outb vss}
        {xsal/XNT1    n  1.0  0.15 vss     sae_l   xsal/tail}
        {xsal/XNT2    n  1.0  0.15 xsal/tail sae_l vss}
    }
    p {
        {xlat/XPA2    ph 0.84 0.15 vdd     s_out   xlat/pa1}
        {xlat/XPA1    ph 0.84 0.15 xlat/pa1 sel_s  vdd}
        {xlat/XPB1    ph 0.84 0.15 vdd     sel_s   xlat/pb1}
        {xlat/XPB2    ph 0.84 0.15 xlat/pb1 s_outb vdd}
        {xlat/XPSI    ph 0.42 0.15 vdd     sel_s   xlat/sel_s_b}
        {xlat/XPA4    ph 0.84 0.15 xlat/pa1 l_out  xlat/fa}
        {xlat/XPA3    ph 0.84 0.15 xlat/fa xlat/sel_s_b xlat/pa1}
        {xlat/XPB3    ph 0.84 0.15 xlat/pb1 xlat/sel_s_b xlat/fb}
        {xlat/XPB4    ph 0.84 0.15 xlat/fb l_outb  xlat/pb1}
    }
    p {
        {xlat/XPSB2   ph 0.42 0.15 vdd     xlat/fb xlat/set_b}
        {xlat/XPSB1   ph 0.42 0.15 xlat/set_b sae  vdd}
        {xlat/XPQ1    ph 0.84 0.15 vdd     xlat/set_b qi}
        {xlat/XPQ2    ph 0.42 0.15 qi      xlat/qbi vdd}
        {xlat/XPQB2   ph 0.42 0.15 vdd     qi      xlat/qbi}
        {xlat/XPQB1   ph 0.84 0.15 xlat/qbi xlat/reset_b vdd}
        {xlat/XPRB1   ph 0.42 0.15 vdd     sae     xlat/reset_b}
        {xlat/XPRB2   ph 0.42 0.15 xlat/reset_b xlat/fa vdd}
        {xlat/XPOUT   ph 1.0  0.15 vdd     xlat/qbi q}
    }
    n {
        {xlat/XNSB2   n  0.42 0.15 vss     xlat/fb xlat/nsb}
        {xlat/XNSB1   n  0.42 0.15 xlat/nsb sae    xlat/set_b}
        {xlat/XNQ2    n  0.64 0.15 vss     xlat/qbi xlat/nq}
        {xlat/XNQ1    n  0.64 0.15 xlat/nq xlat/set_b qi}
        {xlat/XNQB2   n  0.64 0.15 vss     qi      xlat/nqb}
        {xlat/XNQB1   n  0.64 0.15 xlat/nqb xlat/reset_b xlat/qbi}
        {xlat/XNRB1   n  0.42 0.15 xlat/reset_b sae xlat/nrb}
        {xlat/XNRB2   n  0.42 0.15 xlat/nrb xlat/fa vss}
        {xlat/XNOUT   n  0.5  0.15 q       xlat/qbi vss}
    }
}

set ports {bl blb pch_b pge sae sel cal_l q vdd vss}
set probed {sae_l sae_s l_out l_outb s_out s_outb qi}

# RULES AND PLACES (um)
set devgap 0.3       ;# diffusion to diffusion in a row
set typegap 0.5      ;# between hvt and standard-Vt PMOS
set tapx 0.2         ;# left edge of the row taps
set tapw 0.42
set taph 0.6
set tapgap 0.4
set pitch 0.42       ;# metal2 tracks, so that pads on neighbouring tracks clear
set margin 0.35      ;# track pad to the nearest device metal
set near 0.40        ;# stubs closer than this must not overlap in height
set apart 0.54       ;# track end to the next net's track start, pads included
set m3x0 0.5
set m3pitch 0.64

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
    set well {}
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer eq "checkpaint"} continue
        if {$layer in {ndiff pdiff nmos pmos pmoshvt}} { lappend diff $r }
        if {$layer eq "metal1"} { lappend metal $r }
        if {$layer eq "nwell"} { lappend well $r }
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
    set geo [dict create diff $d source [bbox $s] drain [bbox $dr] gate [bbox $g] extent [bbox $all]]
    if {[llength $well]} { dict set geo well [bbox $well] }
    return $geo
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

proc centre {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }

foreach {kind list} $rows {
    foreach dev $list {
        lassign $dev name type w l
        device_cell $type $w $l
    }
}

cellname create colread
load colread
box 0 0 0 0

# True when upper-lower pairs of nets close a loop.
proc cyclic {pairs} {
    set next {}
    foreach p $pairs { dict lappend next [lindex $p 0] [lindex $p 1] }
    set state {}
    proc visit {n} {
        upvar 1 next next state state
        if {[dict exists $state $n]} { return [expr {[dict get $state $n] == 1}] }
        dict set state $n 1
        if {[dict exists $next $n]} {
            foreach m [dict get $next $n] { if {[visit $m]} { return 1 } }
        }
        dict set state $n 2
        return 0
    }
    foreach p $pairs { if {[visit [lindex $p 0]]} { return 1 } }
    return 0
}
# PLACEMENT IN EACH ROW
# Every device's diffusion starts on the row's baseline (row-local y = 0).
# A terminal is {net x channel y}; the left and right contacts go down into
# the channel below the row, the gate up into the channel above it. Each row
# is shifted right by the step that leaves the fewest of its gates under a
# contact of another net in the row above, because such a pair orders the
# two nets' tracks and a cross-coupled pair can order them both ways.
set placed {}        ;# per row: list of {name cell ox oy}
set rowtop {}
set rowbottom {}
set rowwell {}
set terminals {}
set width 0.0
set contacts {}      ;# contacts of the row above
set rowtaps {}
set r 0
foreach {kind list} $rows {
    set x [expr {$tapx + $tapw + $tapgap}]
    set prev ""
    set devs {}
    set top $taph
    set bottom 0.0
    set rowterms {}
    foreach dev $list {
        lassign $dev name type w l left gate right
        set cell [string map {. p} "${type}_${w}_${l}"]
        set geo $geometry($cell)
        lassign [dict get $geo diff] dx1 dy1 dx2 dy2
        lassign [dict get $geo extent] ex1 ey1 ex2 ey2
        set gap $devgap
        if {$prev ne "" && $prev ne $type} { set gap $typegap }
        if {$prev eq ""} { set gap 0.0 }
        set ox [expr {$x + $gap - $ex1}]
        set oy [expr {-$dy1}]
        set x [expr {$ox + $ex2}]
        set prev $type
        lappend devs [list $name $cell $ox $oy]
        set top [expr {max($top, $oy + $ey2)}]
        set bottom [expr {min($bottom, $oy + $ey1)}]
        lappend rowterms [list $left [expr {$ox + [centre [dict get $geo source]]}] [expr {$r + 1}] 0.0]
        lappend rowterms [list $right [expr {$ox + [centre [dict get $geo drain]]}] [expr {$r + 1}] 0.0]
        lappend rowterms [list $gate [expr {$ox + [centre [dict get $geo gate]]}] $r [expr {$oy + [lindex [dict get $geo gate] 3]}]]
    }
    set best {}
    for {set step 0} {$step <= 40} {incr step} {
        set shift [expr {$step * 0.05}]
        set pairs {}
        foreach t $rowterms {
            lassign $t net tx tc ly
            if {$ly == 0.0} continue
            foreach c $contacts {
                if {[lindex $c 0] ne $net && abs([lindex $c 1] - $tx - $shift) < $near} { lappend pairs [list [lindex $c 0] $net] }
            }
        }
        set bad [expr {[llength $pairs] + 1000 * [cyclic $pairs]}]
        if {![llength $best] || $bad < [lindex $best 1]} { set best [list $shift $bad] }
    }
    if {[lindex $best 1] >= 1000} { error "row $r: every shift orders its gates and the contacts above both ways" }
    set shift [lindex $best 0]
    # a tap at each end keeps every diffusion within the latch-up distance
    set taps [list $tapx [expr {$x + $shift + $tapgap}]]
    set well [list [expr {$tapx - 0.2}] -0.2 [expr {[lindex $taps 1] + $tapw + 0.2}] [expr {$taph + 0.2}]]
    set moved {}
    foreach dev $devs {
        lassign $dev name cell ox oy
        set ox [expr {$ox + $shift}]
        lappend moved [list $name $cell $ox $oy]
        if {[dict exists $geometry($cell) well]} {
            lassign [dict get $geometry($cell) well] wx1 wy1 wx2 wy2
            set well [bbox [list $well [list [expr {$ox + $wx1}] [expr {$oy + $wy1}] [expr {$ox + $wx2}] [expr {$oy + $wy2}]]]]
        }
    }
    set contacts {}
    foreach tx $taps {
        set supply [dict get {p vdd n vss} $kind]
        lappend contacts [list $supply [expr {$tx + $tapw / 2.0}]]
        lappend terminals [list $supply [expr {$tx + $tapw / 2.0}] [expr {$r + 1}] 0.0]
    }
    foreach t $rowterms {
        lassign $t net tx tc ly
        set tx [expr {$tx + $shift}]
        lappend terminals [list $net $tx $tc $ly]
        if {$ly == 0.0} { lappend contacts [list $net $tx] }
    }
    set width [expr {max($width, [lindex $taps 1] + $tapw)}]
    lappend placed $moved
    lappend rowtaps $taps
    lappend rowtop $top
    lappend rowbottom $bottom
    lappend rowwell $well
    incr r
}
set nrows $r
set nchannels [expr {$nrows + 1}]

# VERTICAL LINES
# A net joins its tracks in consecutive channels by vertical segments, on
# metal3 where a slot near its terminals is free and on metal4 otherwise. A
# metal4 segment drops through a metal3 pad at each end. Two nets may share a
# slot on one layer when one ends in a channel where the other starts; the
# upper one's track must then lie two tracks above the lower one's, so that
# their pads clear. Segments that pass two or more channels go to metal4 first.
set netchannels {}
set netx {}
foreach t $terminals {
    lassign $t net x c
    dict lappend netchannels $net $c
    dict lappend netx [list $net $c] $x
}
set segments {}
dict for {net cs} $netchannels {
    set cs [lsort -integer -unique $cs]
    dict set netchannels $net $cs
    for {set i 1} {$i < [llength $cs]} {incr i} {
        set lo [lindex $cs [expr {$i - 1}]]
        set hi [lindex $cs $i]
        lappend segments [list $net $lo $hi [expr {$hi - $lo}]]
    }
}
set nslots [expr {int(($width - $m3x0) / $m3pitch) + 1}]
set occupied {}      ;# {layer slot} -> list of {net lo hi}

# Returns the orderings {channel upper lower} that sharing needs, or "clash".
proc share {layer slot net lo hi} {
    global occupied
    set orders {}
    if {![dict exists $occupied [list $layer $slot]]} { return $orders }
    foreach use [dict get $occupied [list $layer $slot]] {
        lassign $use other a b
        if {$other eq $net || $hi < $a || $b < $lo} continue
        if {$lo == $hi && $a == $b} { return clash }
        if {$hi == $a && $lo < $hi} { lappend orders [list $a $net $other]; continue }
        if {$b == $lo && $a < $b} { lappend orders [list $b $other $net]; continue }
        if {$lo == $hi && $lo == $a} { lappend orders [list $a $net $other]; continue }
        if {$lo == $hi && $lo == $b} { lappend orders [list $b $other $net]; continue }
        if {$a == $b && $a == $lo} { lappend orders [list $a $other $net]; continue }
        if {$a == $b && $a == $hi} { lappend orders [list $a $net $other]; continue }
        return clash
    }
    return $orders
}

# stub constraints of each channel, {upper lower} pairs
set stubpairs {}
for {set c 0} {$c < $nchannels} {incr c} {
    set above {}
    set below {}
    foreach t $terminals {
        lassign $t net x tc ly
        if {$tc != $c} continue
        if {$c < $nrows && $ly != 0.0} { lappend below [list $net $x] } else { lappend above [list $net $x] }
    }
    set pairs {}
    foreach a $above {
        foreach b $below {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $near} {
                lappend pairs [list [lindex $a 0] [lindex $b 0]]
            }
        }
    }
    dict set stubpairs $c [lsort -unique $pairs]
}

for {set c 0} {$c < $nchannels} {incr c} {
    if {[cyclic [dict get $stubpairs $c]]} { error "contacts and gates order channel $c both ways: [dict get $stubpairs $c]" }
}
proc loops {orders} {
    global stubpairs orderings
    set channels {}
    foreach o $orders { lappend channels [lindex $o 0] }
    foreach c [lsort -unique $channels] {
        set pairs [dict get $stubpairs $c]
        foreach o [concat $orderings $orders] {
            if {[lindex $o 0] == $c} { lappend pairs [lrange $o 1 2] }
        }
        if {[cyclic $pairs]} { return 1 }
    }
    return 0
}

set vertical {}      ;# list of {net lo hi x layer}
set orderings {}
foreach item [lsort -integer -decreasing -index 3 $segments] {
    lassign $item net lo hi
    set xs [concat [dict get $netx [list $net $lo]] [dict get $netx [list $net $hi]]]
    set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$xs]] / [llength $xs]}]
    set order {}
    for {set s 0} {$s < $nslots} {incr s} {
        lappend order [list $s [expr {abs($m3x0 + $s * $m3pitch - $mean)}]]
    }
    set order [lsort -real -index 1 $order]
    set layers {metal3 metal4}
    if {$hi - $lo >= 3} { set layers {metal4 metal3} }
    set chosen {}
    foreach layer $layers {
        foreach o $order {
            set s [lindex $o 0]
            set need [share $layer $s $net $lo $hi]
            if {$need eq "clash"} continue
            if {$layer eq "metal4"} {
                set top [share metal3 $s $net $lo $lo]
                set bottom [share metal3 $s $net $hi $hi]
                if {$top eq "clash" || $bottom eq "clash"} continue
                set need [concat $need $top $bottom]
            }
            if {[loops $need]} continue
            set chosen [list $s $layer $need]
            break
        }
        if {[llength $chosen]} break
    }
    if {![llength $chosen]} { error "no vertical slot for $net from channel $lo to $hi, width $width, $nslots slots" }
    lassign $chosen s layer need
    dict lappend occupied [list $layer $s] [list $net $lo $hi]
    if {$layer eq "metal4"} {
        dict lappend occupied [list metal3 $s] [list $net $lo $lo] [list $net $hi $hi]
    }
    set orderings [concat $orderings $need]
    lappend vertical [list $net $lo $hi [expr {$m3x0 + $s * $m3pitch}] $layer]
}
set width [expr {max($width, $m3x0 + ($nslots - 1) * $m3pitch + 0.17)}]

# TRACKS IN EACH CHANNEL
# Left-edge packing on metal2 under the vertical constraints of a channel: a
# contact from the row above that lies within one pad of a gate from the row
# below must land on a higher track than that gate, and the orderings above
# keep two tracks between nets that share a slot.
set trackof {}       ;# {channel net} -> track index
set span {}          ;# {channel net} -> {x1 x2}
set ntracks {}
for {set c 0} {$c < $nchannels} {incr c} {
    set xs {}
    set above {}
    set below {}
    foreach t $terminals {
        lassign $t net x tc ly
        if {$tc != $c} continue
        dict lappend xs $net $x
        if {$c < $nrows && $ly != 0.0} { lappend below [list $net $x] } else { lappend above [list $net $x] }
    }
    foreach v $vertical {
        lassign $v net lo hi x
        if {$c == $lo || $c == $hi} { dict lappend xs $net $x }
    }
    set pred {}
    dict for {net v} $xs { dict set pred $net {} }
    foreach a $above {
        foreach b $below {
            if {[lindex $a 0] eq [lindex $b 0]} continue
            if {abs([lindex $a 1] - [lindex $b 1]) < $near} {
                dict lappend pred [lindex $b 0] [list [lindex $a 0] 1]
            }
        }
    }
    foreach o $orderings {
        lassign $o oc upper lower
        if {$oc == $c} { dict lappend pred $lower [list $upper 2] }
    }
    set remaining [dict keys $xs]
    set k 0
    while {[llength $remaining]} {
        set ready {}
        set waiting 0
        foreach net $remaining {
            set ok 1
            foreach p [dict get $pred $net] {
                lassign $p other w
                if {![dict exists $trackof [list $c $other]]} { set ok 0; break }
                if {[dict get $trackof [list $c $other]] + $w > $k} { set ok 0; set waiting 1 }
            }
            if {$ok} {
                set nx [dict get $xs $net]
                lappend ready [list $net [tcl::mathfunc::min {*}$nx] [tcl::mathfunc::max {*}$nx]]
            }
        }
        if {![llength $ready] && !$waiting} { error "vertical constraint cycle in channel $c among $remaining" }
        set last -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 - $last < $apart} continue
            dict set trackof [list $c $net] $k
            dict set span [list $c $net] [list $x1 $x2]
            set i [lsearch -exact $remaining $net]
            set remaining [lreplace $remaining $i $i]
            set last $x2
        }
        incr k
    }
    lappend ntracks $k
}

# HEIGHTS
# Channel c lies above row c. Track k of a channel sits k pitches below its top.
set y 0.0
set channeltop {}
set baseline {}
for {set c 0} {$c < $nchannels} {incr c} {
    lappend channeltop $y
    set n [lindex $ntracks $c]
    set y [expr {$y - 0.16 - ($n > 0 ? ($n - 1) * $pitch : 0) - 0.16 - $margin}]
    if {$c < $nrows} {
        set b [expr {$y - [lindex $rowtop $c]}]
        lappend baseline $b
        set y [expr {$b + [lindex $rowbottom $c] - $margin}]
    }
}
set height [expr {-$y}]
proc tracky {c net} {
    global channeltop trackof pitch
    return [expr {[lindex $channeltop $c] - 0.16 - [dict get $trackof [list $c $net]] * $pitch}]
}

# DEVICES, TAPS AND WELLS
set r 0
foreach {kind list} $rows {
    set b [lindex $baseline $r]
    foreach dev [lindex $placed $r] {
        lassign $dev name cell ox oy
        box [u $ox] [u [expr {$b + $oy}]] [u $ox] [u [expr {$b + $oy}]]
        getcell $cell child 0 0
    }
    foreach tx [lindex $rowtaps $r] {
        set tx2 [expr {$tx + $tapw}]
        set diff [dict get {p nsubdiff n psubdiff} $kind]
        rect $diff $tx $b $tx2 [expr {$b + $taph}]
        rect ${diff}cont [expr {$tx + 0.125}] [expr {$b + 0.12}] [expr {$tx2 - 0.125}] [expr {$b + $taph - 0.12}]
        rect locali [expr {$tx + 0.08}] [expr {$b + 0.04}] [expr {$tx2 - 0.08}] [expr {$b + $taph - 0.04}]
        rect viali [expr {$tx + 0.125}] [expr {$b + 0.12}] [expr {$tx2 - 0.125}] [expr {$b + $taph - 0.12}]
        rect metal1 [expr {$tx + 0.095}] $b [expr {$tx2 - 0.095}] [expr {$b + $taph - 0.06}]
    }
    if {$kind eq "p"} {
        lassign [lindex $rowwell $r] wx1 wy1 wx2 wy2
        set wtop [expr {$b + $wy2}]
        # a P row just above joins this well across the channel
        if {$r > 0 && [lindex $rows [expr {2 * ($r - 1)}]] eq "p"} {
            set wtop [expr {[lindex $baseline [expr {$r - 1}]] + [lindex [lindex $rowwell [expr {$r - 1}]] 1]}]
        }
        rect nwell $wx1 [expr {$b + $wy1}] $wx2 $wtop
    }
    incr r
}

# STUBS AND TRACKS
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc pad2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Stubs of one net that land within a pad of each other share one via, and
# the metal2 between neighbouring pads of a track is filled to pad height, to
# avoid notches.
set landing {}       ;# {channel net} -> stub x positions
foreach t $terminals {
    lassign $t net x c ly
    set ty [tracky $c $net]
    if {$c < $nrows && $ly != 0.0} {
        set from [expr {[lindex $baseline $c] + $ly - 0.05}]
    } else {
        set from [expr {[lindex $baseline [expr {$c - 1}]] + 0.05}]
    }
    rect metal1 [expr {$x - 0.07}] $from [expr {$x + 0.07}] $ty
    dict lappend landing [list $c $net] $x
}
set m2pads {}
dict for {key xs} $landing {
    lassign $key c net
    set ty [tracky $c $net]
    set k [dict get $trackof $key]
    set clusters {}
    foreach x [lsort -real $xs] {
        if {[llength $clusters] && $x - [lindex $clusters end end] < 0.6} {
            lset clusters end [concat [lindex $clusters end] $x]
        } else {
            lappend clusters [list $x]
        }
    }
    foreach cluster $clusters {
        set x1 [lindex $cluster 0]
        set x2 [lindex $cluster end]
        pad1 $x1 $ty
        dict lappend m2pads $key [list $x1 0.16]
        if {$x2 == $x1} continue
        rect metal1 [expr {$x1 - 0.16}] [expr {$ty - 0.13}] [expr {$x2 + 0.16}] [expr {$ty + 0.13}]
        foreach t $terminals {
            lassign $t other tx tc ly
            if {$tc != $c || $other eq $net || $tx < $x1 - 0.35 || $tx > $x2 + 0.35} continue
            set ok [dict get $trackof [list $c $other]]
            if {($ly == 0.0 && $ok > $k) || ($ly != 0.0 && $ok < $k)} { error "$other crosses the joined stubs of $net in channel $c" }
        }
    }
}
foreach v $vertical {
    lassign $v net lo hi x
    dict lappend m2pads [list $lo $net] [list $x 0.185]
    dict lappend m2pads [list $hi $net] [list $x 0.185]
}
dict for {key k} $trackof {
    lassign $key c net
    set ty [tracky $c $net]
    lassign [dict get $span $key] x1 x2
    rect metal2 $x1 [expr {$ty - 0.07}] $x2 [expr {$ty + 0.07}]
    set prev {}
    foreach p [lsort -real -index 0 [dict get $m2pads $key]] {
        if {[llength $prev] && [lindex $p 0] - [lindex $p 1] - [lindex $prev 0] - [lindex $prev 1] < 0.3} {
            rect metal2 [expr {[lindex $prev 0]}] [expr {$ty - 0.13}] [expr {[lindex $p 0]}] [expr {$ty + 0.13}]
        }
        set prev $p
    }
}
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
foreach v $vertical {
    lassign $v net lo hi x layer
    set y1 [tracky $lo $net]
    set y2 [tracky $hi $net]
    rect $layer [expr {$x - 0.17}] $y2 [expr {$x + 0.17}] $y1
    foreach y [list $y1 $y2] {
        pad2 $x $y
        if {$layer eq "metal4"} { pad3 $x $y }
    }
}

# LABELS
# Every port and every net that a bench probes is labelled in the top cell.
proc pin {net index} {
    global trackof
    set key [lindex [lsort -index 0 -integer [lmap k [dict keys $trackof] { if {[lindex $k 1] ne $net} continue; set k }]] 0]
    set c [lindex $key 0]
    set y [tracky $c $net]
    foreach t $::terminals {
        if {[lindex $t 0] eq $net && [lindex $t 2] == $c} { set x [lindex $t 1]; break }
    }
    box [u $x] [u $y] [u $x] [u $y]
    label $net c metal2
    if {$index > 0} {
        port make $index
        port use signal
    }
}
set index 0
foreach net $ports { pin $net [incr index] }
foreach net $probed { pin $net 0 }

puts [format "colread: %d rows, width %.2f um, height %.2f um" $nrows $width $height]
save colread
quit -noprompt
