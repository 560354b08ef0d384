# rs_stage1 layout: kit device generators, our own straps and a two-sided wiring channel

# Device sizes
set pair_w     10
set pair_l     0.15
set pair_nf    20
set casc_w     20
set casc_l     0.18
set casc_nf    40
set tail_w     23.9
set tail_nf    {9 9}
set diode_w    8
set diode_nf   4
set mirror_l   2
set ctail_w    9.7
set ctail_nf   6
set load_w     6
set driver_w   6
set out_l      2
set pload_w    4
set unit       sky130_fd_pr__res_high_po_2p85
set seg_l      {0 41.9 1 41.765 2 41.45 3 40.675}
set seg_s      {0 4 1 2 2 2 3 1}
set seg_p      {0 1 1 1 2 2 3 2}
set switch_w   {0 1.8 1 1.795 2 1.79 3 1.785}
set switch_nf  {0 4 1 8 2 16 3 32}
set rf_l       42.115
set rf_n       4
set rinj_l     42.214
set rinj_n     4
set rx_l       20
set rx_n       20
set rs_l       12.4425
set switch_l   0.15
set bias_l     0.5
set pload_l    1
set cm_cap     10
set miller_cap 30
set nulling_l  4
set fb_cap     14
set sense_cap  {10 5}
set vcm_cap    20

# Wiring pitch (um): columns on metal3 run from each terminal to the channel, tracks on metal2
set pitch      0.8
set row_gap    2.0
set bar_gap    0.48
set strip_gap  3.0

set root [pwd]
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.ext *.gds] { file delete $old }
load rs_stage1
snap internal

# Drawing helpers
proc q {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Centres snap to the grid first: a centre half a grid step off made a 0.255 um via1 cut,
# which Magic silently leaves out of the GDS
proc pad {layer x y half} {
    set x [q $x]
    set y [q $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.2; pad metal3 $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.2; pad metal4 $x $y 0.2; pad via3 $x $y 0.16 }

# Net bookkeeping
proc global_net {net} { return [expr {[string index $net 0] ne "."}] }

proc use {half net} {
    global nets strip
    if {![info exists nets($strip,$half)]} { set nets($strip,$half) {} }
    if {[global_net $net] && [lsearch -exact $nets($strip,$half) $net] < 0} { lappend nets($strip,$half) $net }
}

proc column {half net x y} {
    global columns dry strip
    if {$dry} { use $half $net; return }
    lappend columns [list $strip $half $net $x $y]
}

proc gap {half d} { global cursor; set cursor($half) [expr {$cursor($half) + $d}] }

proc align {} {
    global cursor
    set cursor(top) [expr {max($cursor(top), $cursor(bot))}]
    set cursor(bot) $cursor(top)
}

# Start a strip: a row each side of its own channel
proc strip {k} {
    global strip cursor base bases
    set strip $k
    set cursor(top) 0
    set cursor(bot) 0
    lassign [dict get $bases $k] base(bot) base(top)
}

# Heights of each strip's rows, recorded from the shapes placed
proc seen {shapes} {
    global strip low high last
    lassign [outline $shapes] x0 y0 x1 y1
    set last [list $x0 $y0 $x1 $y1]
    set low($strip) [expr {min($low($strip), $y0)}]
    set high($strip) [expr {max($high($strip), $y1)}]
}

# Risers across the channel for the nets listed, in a gap kept in both rows
proc slot {nets} {
    global dry strip slots cursor pitch
    align
    foreach net $nets {
        gap top $pitch
        if {!$dry} { dict set slots $strip,$net $cursor(top) }
    }
    gap top $pitch
    align
}

# Rectangles of a generated cell, by layer, in um
proc geometry {cell} {
    if {![file exists $cell.mag]} { writeall force $cell }
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    return $shapes
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Move a placed cell by dx dy um, and the same shift for a dictionary of its shapes
proc shift_cell {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e [q $dx]um } else { move w [q [expr {-$dx}]]um }
    if {$dy >= 0} { move n [q $dy]um } else { move s [q [expr {-$dy}]]um }
}

proc shifted {shapes dx dy} {
    set moved [dict create]
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    return $moved
}

# Generate a device with the lower-left corner of its drawn shapes at x y; return the shapes
# shifted to the layout's coordinates
proc put {name gen x y args} {
    select clear
    box -2000um -2000um -2000um -2000um
    magic::gencell sky130::$gen $name {*}$args
    set shapes [geometry [instance list celldef $name]]
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    lassign [extent $all] x0 y0
    select cell $name
    lassign [box values] sx0 sy0
    shift_cell $name [expr {$x - $sx0 / 200.0}] [expr {$y - $sy0 / 200.0}]
    set moved [shifted $shapes [expr {$x - $x0}] [expr {$y - $y0}]]
    seen $moved
    return $moved
}

# Drawn extent of a device's shapes
proc outline {shapes} {
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    return [extent $all]
}

# Generate a device, place its footprint at the cursor against the channel, return its shapes
# shifted to the layout's coordinates
proc place {half name gen args} {
    global cursor base
    select clear
    box -2000um -2000um -2000um -2000um
    magic::gencell sky130::$gen $name {*}$args
    set cell [instance list celldef $name]
    set shapes [geometry $cell]
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    lassign [extent $all] x0 y0 x1 y1
    select cell $name
    lassign [box values] sx0 sy0 sx1 sy1
    set sx0 [expr {$sx0 / 200.0}]
    set sy0 [expr {$sy0 / 200.0}]
    set sy1 [expr {$sy1 / 200.0}]
    set move_x [expr {$cursor($half) - $sx0}]
    set move_y [expr {$half eq "top" ? $base(top) - $sy0 : $base(bot) - $sy1}]
    if {$move_x >= 0} { move e [q $move_x]um } else { move w [q [expr {-$move_x}]]um }
    if {$move_y >= 0} { move n [q $move_y]um } else { move s [q [expr {-$move_y}]]um }
    set dx [expr {$sx0 - $x0 + $move_x}]
    set dy [expr {$sy0 - $y0 + $move_y}]
    set cursor($half) [expr {$x1 + $dx}]
    set moved [dict create]
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $dx}] [expr {$b + $dy}] \
                [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    seen $moved
    return $moved
}

# Input pair as a common-centroid quad in one n-well at tail: near row ABBA, far row BAAB,
# a dummy at each end. Every column of pieces carries five metal3 lines (tail, the two drains,
# the two gates) across both rows to the channel; the ring is the kit's n-well guard ring.
proc quad {half} {
    global dry cursor base pair_w pair_l pair_nf
    if {$dry} { foreach net {tail y1 y2 sp sn} { use $half $net }; return }
    set nets {A {y1 sp} B {y2 sn} D {tail tail}}
    set rows {{D A B B A D} {D B A A B D}}
    set ring 1.2
    set space 0.6
    set row_space 1.4
    set x0 [expr {$cursor($half) + 1.0 + $ring}]
    set lines {}
    set row_y [expr {$base($half) + 1.0 + $ring}]
    set k 0
    foreach row $rows {
        set x $x0
        set column 0
        set top 0
        foreach piece $row {
            set nf [expr {$piece eq "D" ? 2 : $pair_nf}]
            set shapes [put pair$k sky130_fd_pr__pfet_01v8 $x $row_y w $pair_w l $pair_l nf $nf \
                guard 0 topc 1 botc 1 viagt 100 viagb 100 viagl 0 viagr 0]
            incr k
            lassign [outline $shapes] px0 py0 px1 py1
            set cx [expr {($px0 + $px1) / 2.0}]
            lassign [dict get $nets $piece] d g
            set line_x [dict create tail $cx]
            if {$piece ne "D"} {
                foreach net {tail y1 sp y2 sn} offset {-1.6 -0.8 0 0.8 1.6} {
                    dict set line_x $net [expr {$cx + $offset}]
                }
            }

            # Source and drain straps
            set contacts [lsort -real -index 0 [dict get $shapes pdiffc]]
            lassign [lindex $contacts 0] cx0 cy0 cx1 cy1
            set mid [expr {($cy0 + $cy1) / 2.0}]
            set ys [expr {$mid + ($cy1 - $cy0) / 4.0}]
            set yd [expr {$mid - ($cy1 - $cy0) / 4.0}]
            set i 0
            set sx {}
            set dx {}
            foreach c $contacts {
                set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
                if {$i % 2 == 0} { via1 $xc $ys; lappend sx $xc } else { via1 $xc $yd; lappend dx $xc }
                incr i
            }
            rect metal2 [expr {[lindex $sx 0] - 0.16}] [expr {$ys - 0.2}] [expr {[lindex $sx end] + 0.16}] [expr {$ys + 0.2}]
            rect metal2 [expr {[lindex $dx 0] - 0.16}] [expr {$yd - 0.2}] [expr {[lindex $dx end] + 0.16}] [expr {$yd + 0.2}]
            set vias [list [list tail $ys] [list $d $yd]]

            # Gate straps above and below the fingers
            set upper {}
            set lower {}
            foreach p [dict get $shapes polycont] {
                if {[lindex $p 1] > $mid} { lappend upper $p } else { lappend lower $p }
            }
            foreach group [list $upper $lower] {
                lassign [extent $group] gx0 gy0 gx1 gy1
                set gy [expr {($gy0 + $gy1) / 2.0}]
                set xg [dict get $line_x $g]
                rect metal1 [expr {min($gx0 - 0.06, $xg - 0.16)}] [expr {$gy0 - 0.03}] \
                    [expr {max($gx1 + 0.06, $xg + 0.16)}] [expr {$gy1 + 0.03}]
                lappend vias [list $g $gy]
            }
            foreach v $vias {
                lassign $v net y
                set xl [dict get $line_x $net]
                if {$net ne "tail" || $piece eq "D" || $y == $ys} {
                    if {$y != $ys && $y != $yd} { via1 $xl $y }
                    via2 $xl $y
                }
                dict set lines $xl,$net [list $xl $net [expr {max($y, [expr {[dict exists $lines $xl,$net] ? [lindex [dict get $lines $xl,$net] 2] : -1e9}])}]]
            }
            set x [expr {$px1 + $space}]
            set top [expr {max($top, $py1)}]
        }
        set x1 [expr {$x - $space}]
        set row_y [expr {$top + $row_space}]
    }
    set y1 [expr {$row_y - $row_space}]

    # Guard ring and well, tied to tail where the tail lines cross the ring
    set r0 [expr {$x0 - $ring}]
    set r1 [expr {$x1 + $ring}]
    set ry0 [expr {$base($half) + 1.0}]
    set ry1 [expr {$y1 + $ring}]
    box [q $r0]um [q $ry0]um [q $r1]um [q $ry1]um
    sky130::nwell_draw
    dict for {key line} $lines {
        lassign $line xl net y
        if {$net eq "tail"} {
            pad locali $xl $ry0 0.165
            pad viali $xl $ry0 0.085
            via1 $xl $ry0
            via2 $xl $ry0
        }
        column $half $net $xl $y
    }
    seen [dict create ring [list [list $r0 $ry0 $r1 [expr {$ry1 + 0.5}]]]]
    set cursor($half) [expr {$r1 + 1.0}]
}

# MOS device: source and drain fingers strapped on metal2, gates on metal1, body through the
# guard ring; the source column runs at the left, gate, drain and body at the right
proc fet {half name kind w l nf d g s b} {
    global dry
    if {$dry} { foreach net [list $d $g $s $b] { use $half $net }; return }
    set top [expr {$half eq "top"}]
    gap $half 1.0
    set shapes [place $half $name sky130_fd_pr__${kind}fet_01v8 w $w l $l nf $nf guard 1 \
        topc 1 botc [expr {$l < 0.26 ? 1 : 0}] viagb [expr {$top ? 100 : 0}] viagt [expr {$top ? 0 : 100}] \
        viagl 0 viagr 0]
    set contacts [lsort -real -index 0 [dict get $shapes ${kind}diffc]]
    set ring [extent [dict get $shapes [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]]]
    lassign $ring rx0 ry0 rx1 ry1
    set ring_y [expr {$top ? ($ry0 + 0.085) : ($ry1 - 0.085)}]

    # Source and drain straps
    lassign [lindex $contacts 0] cx0 cy0 cx1 cy1
    set mid [expr {($cy0 + $cy1) / 2.0}]
    set ys [expr {$nf > 1 ? $mid + ($cy1 - $cy0) / 4.0 : $mid - 0.1}]
    set yd [expr {$nf > 1 ? $mid - ($cy1 - $cy0) / 4.0 : $mid - 0.1}]
    set xs [expr {$rx0 - 0.6}]
    set xg [expr {$rx1 + 0.6}]
    set xd [expr {$xg + $::pitch}]
    set xb [expr {$xd + $::pitch}]
    set i 0
    set slast $xs
    set dfirst $xd
    foreach c $contacts {
        set x [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
        if {$i % 2 == 0} {
            via1 $x $ys
            set slast $x
        } else {
            via1 $x $yd
            if {$dfirst == $xd} { set dfirst $x }
        }
        incr i
    }
    rect metal2 [expr {$xs - 0.2}] [expr {$ys - 0.15}] $slast [expr {$ys + 0.15}]
    rect metal2 $dfirst [expr {$yd - 0.15}] [expr {$xd + 0.2}] [expr {$yd + 0.15}]
    via2 $xs $ys
    via2 $xd $yd
    column $half $s $xs $ys
    column $half $d $xd $yd

    # Gate straps above and below the fingers, joined beside the ring
    set upper {}
    set lower {}
    foreach p [dict get $shapes polycont] {
        if {[lindex $p 1] > $mid} { lappend upper $p } else { lappend lower $p }
    }
    set gate_y {}
    foreach group [list $upper $lower] {
        if {![llength $group]} { continue }
        lassign [extent $group] px0 py0 px1 py1
        rect metal1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$xg + 0.15}] [expr {$py1 + 0.03}]
        lappend gate_y [expr {($py0 + $py1) / 2.0}]
    }
    if {[llength $gate_y] == 2} {
        rect metal1 [expr {$xg - 0.15}] [lindex $gate_y 0] [expr {$xg + 0.15}] [lindex $gate_y 1]
    }
    set yg [expr {$top ? [lindex $gate_y end] : [lindex $gate_y 0]}]
    via1 $xg $yg
    via2 $xg $yg
    column $half $g $xg $yg

    # Body from the ring's metal1 side
    rect metal1 [expr {$rx1 - 0.3}] [expr {$ring_y - 0.115}] $xb [expr {$ring_y + 0.115}]
    via1 $xb $ring_y
    via2 $xb $ring_y
    column $half $b $xb $ring_y
    global cursor
    set cursor($half) [expr {max($cursor($half), $xb + 0.6)}]
}

# Series chain of n segments from one net to another, each segment as {near far}
proc chain {from to n tag} {
    set nodes [list $from]
    for {set k 1} {$k < $n} {incr k} { lappend nodes .$tag$k }
    lappend nodes $to
    set segments {}
    for {set k 1} {$k <= $n} {incr k} {
        set a [lindex $nodes [expr {$k - 1}]]
        set b [lindex $nodes $k]
        lappend segments [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
    }
    return $segments
}

proc interleave {p n} {
    set out {}
    foreach a $p b $n { lappend out $a $b }
    return $out
}

# Array of res_high_po bars; local nets (named with a leading dot) are jumpered on metal2 at
# two levels of each end contact, other nets go to the channel from the third level
proc resistors {half name model l bars} {
    global dry cursor
    if {$dry} { foreach bar $bars { foreach net $bar { use $half $net } }; return }
    set shapes [place $half $name $model l $l nx [llength $bars] guard 0]
    set top [expr {$half eq "top"}]
    set heads {}
    foreach r [dict get $shapes xpolycontact] { lappend heads $r }
    set mid [expr {([lindex [extent $heads] 1] + [lindex [extent $heads] 3]) / 2.0}]
    set near {}
    set far {}
    foreach r [lsort -real -index 0 $heads] {
        set is_low [expr {[lindex $r 1] < $mid}]
        if {$is_low == $top} { lappend near $r } else { lappend far $r }
    }
    set wide [expr {[lindex $near 0 2] - [lindex $near 0 0] > 1.0}]
    set jumpers [dict create]
    foreach bar $bars n $near f $far {
        foreach net $bar r [list $n $f] end {near far} {
            lassign $r x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            if {[global_net $net]} {
                if {$wide} {
                    set x [expr {$end eq "near" ? $x - 0.35 : $x + 0.35}]
                } elseif {$end eq "far"} {
                    error "$name: $net at a narrow bar's far end"
                }
                set y [expr {$y0 + 1.6}]
                via1 $x $y
                via2 $x $y
                column $half $net $x $y
            } else {
                dict lappend jumpers $end,$net [list $x $y0]
            }
        }
    }
    set taken {}
    dict for {key ends} $jumpers {
        if {[llength $ends] != 2} { error "$name: $key has [llength $ends] ends" }
        lassign [lsort -real -index 0 $ends] a b
        set xa [lindex $a 0]
        set xb [lindex $b 0]
        set end [lindex [split $key ,] 0]
        foreach level {0.35 0.95 1.55} {
            set clash 0
            foreach t $taken {
                lassign $t tend tlevel ta tb
                if {$tend eq $end && $tlevel == $level && $xa < $tb + 0.6 && $xb > $ta - 0.6} { set clash 1 }
            }
            if {!$clash} { break }
        }
        if {$clash} { error "$name: no level for $key" }
        lappend taken [list $end $level $xa $xb]
        set y [expr {[lindex $a 1] + $level}]
        via1 $xa $y
        via1 $xb $y
        rect metal2 $xa [expr {$y - 0.16}] $xb [expr {$y + 0.16}]
    }
    set cursor($half) [expr {$cursor($half) + $::bar_gap}]
}

# Plate leads of a placed MIM: its metal3 extent, where the top plate's lead starts (from the
# contact) and where the bottom plate's starts (from the generator's metal4 strap), on the
# channel side given by sign
proc plates {shapes sign} {
    lassign [extent [dict get $shapes metal3]] px0 py0 px1 py1
    lassign [extent [dict get $shapes mimcapcontact]] tx0 ty0 tx1 ty1
    set strap {}
    foreach r [dict get $shapes metal4] {
        if {[lindex $r 0] > $tx1} { lappend strap $r }
    }
    lassign [extent $strap] sx0 sy0 sx1 sy1
    set xt [expr {$tx0 + 1.0}]
    set xb [expr {($sx0 + $sx1) / 2.0}]
    if {$sign > 0} {
        return [list $px0 $py0 $px1 $py1 $xt [expr {$ty0 + 0.4}] $xb [expr {$sy0 + 0.4}]]
    }
    return [list $px0 $py0 $px1 $py1 $xt [expr {$ty1 - 0.4}] $xb [expr {$sy1 - 0.4}]]
}

# MIM capacitor: both plates leave on metal4 (the top plate from its middle, the bottom plate
# from the generator's strap) and drop to metal3 past the 1.34 um keep-out around the capacitor
proc mim {half name w l top bottom} {
    global dry base cursor
    if {$dry} { use $half $top; use $half $bottom; return }
    gap $half 1.0
    set sign [expr {$half eq "top" ? 1 : -1}]
    set base($half) [expr {$base($half) + $sign * 2.2}]
    set shapes [place $half $name sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set base($half) [expr {$base($half) - $sign * 2.2}]
    lassign [plates $shapes $sign] px0 py0 px1 py1 xt yt xb yb
    set yv [expr {$sign > 0 ? $py0 - 1.5 : $py1 + 1.5}]
    foreach x [list $xt $xb] y [list $yt $yb] net [list $top $bottom] {
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yv
        via3 $x $yv
        column $half $net $x $yv
    }
    set cursor($half) [expr {$cursor($half) + 1.0}]
}

# MIM capacitor over the device placed last, its near edge lift um from the channel side of
# the row. Both plates leave on metal4 towards the channel and then sideways past the device,
# where they drop to metal3 clear of the keep-out.
proc cover {half name w l top bottom lift} {
    global dry base cursor last low high strip pitch
    if {$dry} { use $half $top; use $half $bottom; return }
    lassign $last dx0 dy0 dx1 dy1
    set saved [list $low($strip) $high($strip)]
    set shapes [put $name sky130_fd_pr__cap_mim_m3_1 0 0 w $w l $l]
    lassign $saved low($strip) high($strip)
    lassign [extent [dict get $shapes metal3]] px0 py0 px1 py1
    set sign [expr {$half eq "top" ? 1 : -1}]
    set mx [expr {($dx0 + $dx1 - $px0 - $px1) / 2.0}]
    set my [expr {$sign > 0 ? $base(top) + $lift - $py0 : $base(bot) - $lift - $py1}]
    shift_cell $name $mx $my
    set moved [shifted $shapes $mx $my]
    seen $moved
    set last [list $dx0 $dy0 $dx1 $dy1]
    lassign [plates $moved $sign] px0 py0 px1 py1 xt yt xb yb
    set edge [expr {$sign > 0 ? $py0 : $py1}]
    set drop [expr {max($cursor($half), $px1 + 1.5)}]
    foreach x [list $xb $xt] y [list $yb $yt] net [list $bottom $top] away {0.6 1.4} {
        set drop [expr {$drop + $pitch}]
        set yl [expr {$edge - $sign * $away}]
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yl - $sign * 0.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$yl - 0.2}] [expr {$drop + 0.2}] [expr {$yl + 0.2}]
        via3 $drop $yl
        column $half $net $drop $yl
    }
    set cursor($half) [expr {$drop + $pitch}]
}

# Inverter of the control buffers
proc inverter {half name in out} {
    fet $half ${name}n n 0.42 0.5 1 $out $in vss vss
    fet $half ${name}p p 0.84 0.5 1 $out $in vdd vdd
}

# Floorplan: three strips, each with the p half above its channel and the n half mirrored
# below it
proc floorplan {} {
    global cursor
    foreach v {pair_w pair_l pair_nf casc_w casc_l casc_nf tail_w tail_nf diode_w diode_nf mirror_l
               ctail_w ctail_nf load_w driver_w out_l pload_w unit seg_l seg_s seg_p switch_w switch_nf
               rf_l rf_n rinj_l rinj_n rx_l rx_n rs_l switch_l bias_l pload_l cm_cap miller_cap
               nulling_l fb_cap sense_cap vcm_cap} { global $v }

    # Input strip
    strip 1

    # Summing nodes and branch nodes cross the channel at its left end
    slot {sp sn sip0 sin0 sip1 sin1 sfp sfn sip2 sin2 sip3 sin3}

    # Switches above the branches they switch
    foreach b {0 1} {
        fet top swip$b n [dict get $switch_w $b] $switch_l [dict get $switch_nf $b] sip$b gs$b sp vss
        fet top swin$b n [dict get $switch_w $b] $switch_l [dict get $switch_nf $b] sin$b gs$b sn vss
    }
    fet top swfp n [dict get $switch_w 0] $switch_l [dict get $switch_nf 0] sfp pdb sp vss
    fet top swfn n [dict get $switch_w 0] $switch_l [dict get $switch_nf 0] sfn pdb sn vss
    foreach b {2 3} {
        fet top swip$b n [dict get $switch_w $b] $switch_l [dict get $switch_nf $b] sip$b gs$b sp vss
        fet top swin$b n [dict get $switch_w $b] $switch_l [dict get $switch_nf $b] sin$b gs$b sn vss
    }

    # Input pair
    quad top

    # Rin1 and Rf1 in one row of 2.85 um bars, Rf1 between the 6 and 12 dB branches. Each
    # branch is its own parallel strings of series segments, p and n interleaved, with a
    # dummy at each end of the row.
    resistors bot rdum1 $unit $rf_l {{vss vss}}
    foreach b {0 1 rf 2 3} {
        if {$b eq "rf"} {
            resistors bot rf $unit $rf_l [interleave [chain outp sfp $rf_n rfp] [chain outn sfn $rf_n rfn]]
            continue
        }
        set p {}
        set n {}
        for {set k 1} {$k <= [dict get $seg_p $b]} {incr k} {
            lappend p {*}[chain inp sip$b [dict get $seg_s $b] rip${b}s${k}n]
            lappend n {*}[chain inn sin$b [dict get $seg_s $b] rin${b}s${k}n]
        }
        resistors bot rin$b $unit [dict get $seg_l $b] [interleave $p $n]
    }
    resistors bot rdum2 $unit $rf_l {{vss vss}}

    # Rinj with the feedback capacitors over it
    gap bot 1
    resistors bot rinj sky130_fd_pr__res_high_po_1p41 $rinj_l [concat {{vss .rjd}} \
        [interleave [chain srvp sp $rinj_n rjp] [chain srvn sn $rinj_n rjn]] {{vss .rjd}}]
    cover bot cfp $fb_cap $fb_cap outp sp 4
    cover bot cfn $fb_cap $fb_cap outn sn [expr {$fb_cap + 7}]

    # Cascodes, below the pair
    fet bot m1c p $casc_w $casc_l $casc_nf x1 vcm y1 y1
    fet bot m2c p $casc_w $casc_l $casc_nf x2 vcm y2 y2

    # Load and output strip
    strip 2

    # First-stage loads with their CM resistors and capacitors over them
    fet top m3 n $load_w $out_l 9 x1 xm vss vss
    fet bot m4 n $load_w $out_l 9 x2 xm vss vss

    # Power-down pull-downs of the output devices' gates, beside the loads on the same nets
    fet top mnd3 n 1 0.5 1 x1 pdx vss vss
    fet bot mnd4 n 1 0.5 1 x2 pdx vss vss
    gap top 3
    gap bot 3
    resistors top rx1 sky130_fd_pr__res_high_po_0p35 $rx_l \
        [concat [chain x1 xa $rx_n rxa] [chain xa xm $rx_n rxb]]
    resistors bot rx2 sky130_fd_pr__res_high_po_0p35 $rx_l \
        [concat [chain x2 xb $rx_n rxc] [chain xb xm $rx_n rxd]]

    # Miller capacitors over the CM resistors
    cover top cc1 $miller_cap $miller_cap x1 za 4
    cover bot cc2 $miller_cap $miller_cap x2 zb 4
    mim top cx1 $cm_cap $cm_cap x1 xm
    mim bot cx2 $cm_cap $cm_cap x2 xm

    # Output stage
    fet top m5 n $driver_w $out_l 21 oan x1 vss vss
    fet bot m6 n $driver_w $out_l 21 oap x2 vss vss
    fet top m8 p $pload_w $pload_l 18 oan cmg vdd vdd
    fet bot m7 p $pload_w $pload_l 18 oap cmg vdd vdd
    resistors top rz1 sky130_fd_pr__res_high_po_1p41 $nulling_l {{za oan}}
    resistors bot rz2 sky130_fd_pr__res_high_po_1p41 $nulling_l {{zb oap}}

    # CMFB sense divider with its capacitors over it
    gap top 3
    gap bot 3
    resistors top rs1 sky130_fd_pr__res_high_po_0p35 $rs_l \
        [concat [chain outp cs 16 rs1] [chain cs csb 16 rs3]]
    resistors bot rs2 sky130_fd_pr__res_high_po_0p35 $rs_l \
        [concat [chain outn cs 16 rs2] [chain cs csb 16 rs4]]
    cover top cs1 [lindex $sense_cap 0] [lindex $sense_cap 0] outp cs 4
    cover bot cs2 [lindex $sense_cap 0] [lindex $sense_cap 0] outn cs 4
    mim top cs3 [lindex $sense_cap 1] [lindex $sense_cap 1] cs vss
    mim bot cs4 [lindex $sense_cap 1] [lindex $sense_cap 1] cs vss

    # Common-mode strip
    strip 3
    fet top msc n 5 0.5 2 csb pdb vss vss

    # CMFB amplifier
    fet bot mtc p $ctail_w $mirror_l $ctail_nf ctail ib vdd vdd
    fet top mc1 p 5 0.15 2 cmn cs ctail ctail
    fet bot mc2 p 5 0.15 2 cd2 vcm ctail ctail
    fet top mnc1 n 2 0.5 1 cmn cmn vss vss
    fet bot mnc2 n 2 0.5 1 cd2 cd2 vss vss
    fet top mnc3 n 2 0.5 1 cmg cmn vss vss
    fet bot mpc3 p 4 1 1 cmg cmg vdd vdd

    # Input common-mode sense
    resistors top rv1 sky130_fd_pr__res_high_po_0p35 $rs_l \
        [concat [chain inp vcm 8 rv1] [chain vcm vcmb 8 rv3]]
    resistors bot rv2 sky130_fd_pr__res_high_po_0p35 $rs_l \
        [concat [chain inn vcm 8 rv2] [chain vcm vcmb 8 rv4]]
    fet top msv n 5 0.5 2 vcmb pdb vss vss
    mim bot cv $vcm_cap $vcm_cap vcm vss

    # Bias and power-down
    fet top mpd1 p 1 0.5 1 ib pdb vdd vdd
    fet bot mpd2 p 1 0.5 1 cmg pdb vdd vdd
    fet top mnd1 n 1 0.5 1 xm pdx vss vss
    fet bot mnd2 n 1 0.5 1 cmn pdx vss vss

    # Control buffers
    inverter top pda pd pdb
    inverter bot pdb pdb pdx
    inverter top g10a g1_0 g10b
    inverter top g10b g10b gs0
    inverter top g11a g1_1 g11b
    inverter top g11b g11b gs1
    inverter bot g12a g1_2 g12b
    inverter bot g12b g12b gs2
    inverter bot g13a g1_3 g13b
    inverter bot g13b g13b gs3

    # Tail source in two halves across the channel, its diode beside the upper half. Fingers
    # of 24.3 um keep every p-diff within 15 um of the ring's n-tap (LU.3).
    fet top mta p $tail_w $mirror_l [lindex $tail_nf 0] tail ib vdd vdd
    fet bot mtb p $tail_w $mirror_l [lindex $tail_nf 1] tail ib vdd vdd
    fet top mpb p $diode_w $mirror_l $diode_nf ib ib vdd vdd
}

set strips {1 2 3}
set bases [dict create]
foreach k $strips { dict set bases $k {0 0} }
set columns {}
set slots [dict create]

# A dry pass lists the nets of each half, which sizes each channel
set dry 1
floorplan

# A first placement in a scratch cell measures each strip's rows
set dry 0
foreach k $strips { set low($k) 0; set high($k) 0 }
load rs_scratch
floorplan
load rs_stage1
cellname delete rs_scratch
set columns {}
set slots [dict create]

# Strips stacked from the bottom, the first at the top
set track_y [dict create]
set y 0
foreach k [lreverse $strips] {
    foreach half {top bot} { if {![info exists nets($k,$half)]} { set nets($k,$half) {} } }
    set bottom [expr {$y - $low($k)}]
    set top [expr {$bottom + 2 * $row_gap + $pitch * ([llength $nets($k,top)] + [llength $nets($k,bot)])}]
    dict set bases $k [list $bottom $top]
    set t [expr {$top - $row_gap}]
    foreach half {top bot} {
        foreach net $nets($k,$half) {
            dict set track_y $k,$half,$net $t
            set t [expr {$t - $pitch}]
        }
        set t [expr {$t - $pitch}]
    }
    set y [expr {$top + $high($k) + $strip_gap}]
}

floorplan

# Columns down (or up) to their tracks
set reach [dict create]
set right 0
foreach c $columns {
    lassign $c k half net x y
    set ty [dict get $track_y $k,$half,$net]
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
    via2 $x $ty
    dict lappend reach $k,$half,$net $x
    set right [expr {max($right, $x)}]
}

# Risers in the slots join a net's two halves inside its strip
dict for {key x} $slots {
    lassign [split $key ,] k net
    set y0 [dict get $track_y $k,top,$net]
    set y1 [dict get $track_y $k,bot,$net]
    rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend reach $k,top,$net $x
    dict lappend reach $k,bot,$net $x
}

# Other nets on more than one track meet through a riser at the nearer side of the block
set sides [dict create]
dict for {key xs} $reach {
    lassign [split $key ,] k half net
    dict lappend sides $net {*}$xs
}
set riser(left) -2.0
set riser(right) [expr {$right + 2.0}]
dict for {net xs} $sides {
    set keys [dict keys $reach *,$net]
    set joined 0
    dict for {key x} $slots { if {[lindex [split $key ,] 1] eq $net} { set joined 1 } }
    if {[llength $keys] < 2 || ($joined && [llength $keys] == 2)} { continue }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set side [expr {$mean < $right / 2.0 ? "left" : "right"}]
    set x $riser($side)
    set ys {}
    foreach key $keys {
        set ty [dict get $track_y $key]
        lappend ys $ty
        via2 $x $ty
        dict lappend reach $key $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    set riser($side) [expr {$side eq "left" ? $x - $pitch : $x + $pitch}]
}

# Tracks
dict for {key xs} $reach {
    set ty [dict get $track_y $key]
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
}

# Ports, labelled on a track of theirs at its left end
set index 1
foreach port {vdd vss inp inn oap oan outp outn srvp srvn vcm g1_0 g1_1 g1_2 g1_3 pd ib} {
    set key [lindex [dict keys $reach *,$port] 0]
    set x [lindex [lsort -real [dict get $reach $key]] 0]
    set ty [dict get $track_y $key]
    box [q [expr {$x - 0.1}]]um [q [expr {$ty - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$ty + 0.1}]]um
    label $port FreeSans 0.2um 0 0 0 c metal2
    port make $index
    incr index
}

select top cell
puts "rs_stage1 size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
writeall force
gds write rs_stage1.gds
cd $root
quit -noprompt
