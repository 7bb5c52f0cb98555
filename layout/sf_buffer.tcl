# SIZES
set finger_width 5
set follower_fingers 80     ;# M3
set follower_length 0.15
set header_fingers 40       ;# M6
set header_length 0.15
set cascode_fingers 102     ;# M5
set cascode_length 0.25
set sink_fingers 102        ;# M4, each of two rows
set sink_length 0.15
set pulldown_width 1        ;# M7
set inverter_p_width 4      ;# M8
set inverter_n_width 2      ;# M9
set switch_length 0.15
set cross_size 20
set damping_width 5.73
set damping_length 1.2
set choke_width 0.35
set choke_length 21.5

set top sf_buffer
set outdir build/layout
set magdir $outdir/sf_buffer
file mkdir $magdir
file delete {*}[glob -nocomplain $magdir/*.mag]

# HELPERS
# Magic's grid is 5 nm
proc ongrid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]
    set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]
    set yb [ongrid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc place {name device x y args} {
    global top
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load $top
    box 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
}

# Metal names by level, and the cut above each
set metal {li m1 m2 m3 m4}
set cut {mcon via1 via2 via3}

# One via of the cut from level a to a+1 over the box, with both metals
# grown so that every enclosure rule holds.
proc via {level x1 y1 x2 y2} {
    global metal cut
    rect [lindex $metal $level] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
        [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect [lindex $metal [expr {$level + 1}]] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
        [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect [lindex $cut $level] $x1 $y1 $x2 $y2
}

# Stacked vias from metal level a up to level b over the box
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Finger pitch as the generator draws it. It stretches gates shorter than
# 0.19 um to that pitch.
proc pitch {length} {
    return [expr {2.0 * (max($length / 2.0, 0.095) + 0.145)}]
}

# MOS devices keep their centre, size and finger pitch
proc mos {name device x y width length fingers args} {
    global dev
    place $name sky130_fd_pr__$device $x $y w $width l $length nf $fingers guard 0 {*}$args
    set dev($name) [dict create x $x y $y w $width l $length nf $fingers \
        p [pitch $length]]
}

proc field {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc half {name} {
    return [expr {[field $name nf] * [field $name p] / 2.0}]
}

proc stripe {name i} {
    return [expr {[field $name x] + ($i - [field $name nf] / 2.0) * [field $name p]}]
}

# Gate ring on metal1 around one device: straps over both rows of gate
# contacts, a narrow bar at the outer end and a wide one at the inner end,
# which takes the via to the gate's metal2 exit. Returns the inner bar's
# x extent.
proc ring {name sign} {
    set x [field $name x]
    set y [field $name y]
    set w [field $name w]
    set lo [expr {$w / 2.0 + 0.16}]
    set hi [expr {$w / 2.0 + 0.46}]
    set edge [expr {[half $name] + 0.3}]
    set outer [expr {$x + $sign * ($edge + 0.3)}]
    set inner [expr {$x - $sign * ($edge + 1.2)}]
    rect m1 $outer [expr {$y + $lo}] $inner [expr {$y + $hi}]
    rect m1 $outer [expr {$y - $hi}] $inner [expr {$y - $lo}]
    rect m1 $outer [expr {$y - $hi}] [expr {$x + $sign * $edge}] [expr {$y + $hi}]
    rect m1 [expr {$x - $sign * $edge}] [expr {$y - $hi}] $inner [expr {$y + $hi}]
    return [lsort -real [list [expr {$x - $sign * $edge}] $inner]]
}

# Gate exit: a via1 on the inner bar, and a metal2 stub from it to x_end
proc exit_stub {name sign x_end} {
    lassign [ring $name $sign] b1 b2
    set y [field $name y]
    via 1 [expr {$b1 + 0.3}] [expr {$y - 0.3}] [expr {$b2 - 0.3}] [expr {$y + 0.3}]
    rect m2 [expr {$b1 + 0.24}] [expr {$y - 0.36}] $x_end [expr {$y + 0.36}]
}

# Via1 on every stripe of one parity between y1 and y2. Even stripes are
# sources and odd stripes drains. A via1 is wider than a stripe, so each
# sits on a metal1 patch that also meets the end enclosure (via.5a).
proc tie {name parity y1 y2} {
    for {set i $parity} {$i <= [field $name nf]} {incr i 2} {
        set xs [stripe $name $i]
        rect m1 [expr {$xs - 0.13}] [expr {$y1 - 0.09}] [expr {$xs + 0.13}] [expr {$y2 + 0.09}]
        rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
}

# Ties of one parity on the upper or lower half of a device
proc tie_half {name parity side} {
    set y [field $name y]
    if {$side eq "upper"} {
        tie $name $parity [expr {$y + 0.45}] [expr {$y + 2.3}]
    } else {
        tie $name $parity [expr {$y - 2.3}] [expr {$y - 0.45}]
    }
}

# Substrate and well tap strips on metal1, horizontal centred on yc or
# vertical centred on xc
proc tap {x1 x2 yc {diff psd} {contact psc}} {
    rect $diff [expr {$x1 - 0.12}] [expr {$yc - 0.145}] [expr {$x2 + 0.12}] [expr {$yc + 0.145}]
    rect $contact $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$yc - 0.085}] [expr {$x2 + 0.08}] [expr {$yc + 0.085}]
    rect mcon $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$yc - 0.2}] [expr {$x2 + 0.06}] [expr {$yc + 0.2}]
}
proc vtap {xc y1 y2} {
    rect psd [expr {$xc - 0.145}] [expr {$y1 - 0.12}] [expr {$xc + 0.145}] [expr {$y2 + 0.12}]
    rect psc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
    rect li [expr {$xc - 0.085}] [expr {$y1 - 0.08}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
    rect mcon [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
    rect m1 [expr {$xc - 0.2}] [expr {$y1 - 0.06}] [expr {$xc + 0.2}] [expr {$y2 + 0.06}]
}

# MIM capacitors are placed by the centre of the capacitor itself. The
# generator puts its bottom-plate contact on the right, which shifts the
# cell; a flipped one has it on the left.
set mim_shift 0.73
proc mim {name size cx cy flip} {
    global mim_shift caps
    if {$flip} {
        place $name sky130_fd_pr__cap_mim_m3_1 [expr {$cx - $mim_shift}] $cy w $size l $size
        sideways
    } else {
        place $name sky130_fd_pr__cap_mim_m3_1 [expr {$cx + $mim_shift}] $cy w $size l $size
    }
    set caps($name) [list $cx $cy $size $flip]
}

# Extents of a placed MIM's top plate and bottom plate, as x1 y1 x2 y2
proc mim_top {name} {
    global caps
    lassign $caps($name) cx cy s
    set e [expr {$s / 2.0 - 0.195}]
    return [list [expr {$cx - $e}] [expr {$cy - $e}] [expr {$cx + $e}] [expr {$cy + $e}]]
}
proc mim_bottom {name} {
    global caps
    lassign $caps($name) cx cy s flip
    set e [expr {$s / 2.0 + 0.2}]
    if {$flip} {
        return [list [expr {$cx - $e - 1.46}] [expr {$cy - $e}] [expr {$cx + $e}] [expr {$cy + $e}]]
    }
    return [list [expr {$cx - $e}] [expr {$cy - $e}] [expr {$cx + $e + 1.46}] [expr {$cy + $e}]]
}

# Poly resistors are vertical, and a head is reached in its middle
proc resistor {name device x y width length} {
    global res
    place $name $device $x $y w $width l $length guard 0
    set res($name) [list $x $y $length]
}
proc head {name side} {
    global res
    lassign $res($name) x y length
    set inner [expr {$length / 2.0 + 0.3}]
    set outer [expr {$length / 2.0 + 1.7}]
    if {$side eq "top"} {
        return [list [expr {$y + $inner}] [expr {$y + $outer}]]
    }
    return [list [expr {$y - $outer}] [expr {$y - $inner}]]
}

load $top

# FLOORPLAN
# Each half is a column of five rows on one centre, the p half on the left
# and the n half its mirror image. Rows that share a net face each other
# across a metal2 sheet: header drains and follower drains (hp), follower
# sources and cascode drains (out), cascode sources and upper sink drains
# (sp), sink sources (vss). The gates leave at the inner ends.
set column_x 60.0
set y_sink_low 0.0
set y_sink_high 8.0
set y_cascode 16.0
set y_follower 24.0
set y_header 32.0
set y_out_track {19.1 20.9}
set y_enb_bar {31.6 32.4}
set y_vdd_rail {33.0 36.4}
set y_ntap 36.0
set y_nwell {28.0 37.0}
set y_vss_rail {-5.8 -3.2}
set y_port {37.6 38.6}
set x_outer_tap 92.5
set x_pulldown 86.0
set y_pulldown 24.0

# Centre: the cross-drive MIMs, bottom plates toward the columns, with the
# sink chokes between them. Above them the damping resistors, and the
# enable inverter at the top.
set cross_y -3.0
set cross_x 18.16
set choke_x 2.5
set damping_x 24.0
set damping_y 16.5
set x_dp_line 5.0
set x_bias_line 2.5

foreach side {p n} sign {-1 1} {
    set xc [expr {$sign * $column_x}]
    mos xm6$side pfet_01v8_hvt $xc $y_header $finger_width $header_length $header_fingers
    mos xm3$side nfet_01v8 $xc $y_follower $finger_width $follower_length $follower_fingers
    mos xm5$side nfet_01v8 $xc $y_cascode $finger_width $cascode_length $cascode_fingers
    mos xm4${side}a nfet_01v8 $xc $y_sink_high $finger_width $sink_length $sink_fingers
    mos xm4${side}b nfet_01v8 $xc $y_sink_low $finger_width $sink_length $sink_fingers
    mos xm7$side nfet_01v8 [expr {$sign * $x_pulldown}] $y_pulldown $pulldown_width $switch_length 1

    mim xcc$side $cross_size [expr {$sign * $cross_x}] $cross_y [expr {$sign > 0}]
    resistor xrg$side sky130_fd_pr__res_high_po_0p35 [expr {$sign * $choke_x}] $cross_y \
        $choke_width $choke_length
    resistor xrc$side sky130_fd_pr__res_high_po_5p73 [expr {$sign * $damping_x}] $damping_y \
        $damping_width $damping_length
}
mos xm8 pfet_01v8 0 $y_header $inverter_p_width $switch_length 1
mos xm9 nfet_01v8 0 25.5 $inverter_n_width $switch_length 1

# WELL AND TAPS
set x_well [expr {$column_x + [half xm6p] + 1.6}]
rect nwell [expr {-$x_well}] [lindex $y_nwell 0] $x_well [lindex $y_nwell 1]
tap [expr {-$x_well + 0.6}] [expr {$x_well - 0.6}] $y_ntap nsd nsc

set y_vss_tap [expr {([lindex $y_vss_rail 0] + [lindex $y_vss_rail 1]) / 2.0}]
foreach sign {-1 1} {
    set xo [expr {$sign * $x_outer_tap}]
    vtap $xo $y_vss_tap 26.0
    foreach yt [list $y_vss_tap 4.0 12.0 20.0] {
        set inner [expr {$column_x - [half xm4pa] - 0.15}]
        if {$yt > 10} {set inner [expr {$column_x - [half xm5p] - 0.15}]}
        tap [expr {min($xo, $sign * $inner)}] [expr {max($xo, $sign * $inner)}] $yt
    }
}

# ROW WIRING
proc sheet {x1 x2 y1 y2} {
    rect m2 $x1 $y1 $x2 $y2
}
foreach side {p n} sign {-1 1} {
    set xc [expr {$sign * $column_x}]
    foreach name [list xm6$side xm3$side xm5$side xm4${side}a xm4${side}b] {
        set e($name) [expr {[half $name] + 0.2}]
    }

    # Header: sources up to vdd, drains down to hp
    tie_half xm6$side 0 upper
    tie_half xm6$side 1 lower
    sheet [expr {$xc - $e(xm6$side)}] [expr {$xc + $e(xm6$side)}] \
        [expr {$y_header + 0.25}] [lindex $y_vdd_rail 1]

    # hp between header and follower
    tie_half xm3$side 1 upper
    sheet [expr {$xc - $e(xm3$side)}] [expr {$xc + $e(xm3$side)}] \
        [expr {$y_follower + 0.25}] [lindex $y_nwell 0]
    sheet [expr {$xc - $e(xm6$side)}] [expr {$xc + $e(xm6$side)}] \
        [lindex $y_nwell 0] [expr {$y_header - 0.25}]

    # Output between follower and cascode, with its metal3 track
    tie_half xm3$side 0 lower
    tie_half xm5$side 1 upper
    sheet [expr {$xc - $e(xm3$side)}] [expr {$xc + $e(xm3$side)}] \
        [lindex $y_out_track 1] [expr {$y_follower - 0.25}]
    sheet [expr {$xc - $e(xm5$side)}] [expr {$xc + $e(xm5$side)}] \
        [expr {$y_cascode + 0.25}] [lindex $y_out_track 1]
    rect m3 [expr {$xc - $sign * $e(xm5$side)}] [lindex $y_out_track 0] \
        [expr {$sign * max($x_pulldown + 0.5, $column_x + $e(xm5$side))}] [lindex $y_out_track 1]
    rect via2 [expr {$xc - $e(xm5$side) + 0.2}] [expr {[lindex $y_out_track 0] + 0.15}] \
        [expr {$xc + $e(xm5$side) - 0.2}] [expr {[lindex $y_out_track 1] - 0.15}]

    # sp between cascode and upper sink, and under the lower sink
    tie_half xm5$side 0 lower
    tie_half xm4${side}a 1 upper
    sheet [expr {$xc - $e(xm4${side}a)}] [expr {$xc + $e(xm4${side}a)}] \
        [expr {$y_sink_high + 0.25}] 12.0
    sheet [expr {$xc - $e(xm5$side)}] [expr {$xc + $e(xm5$side)}] \
        12.0 [expr {$y_cascode - 0.25}]
    tie_half xm4${side}b 1 lower
    sheet [expr {$xc - $e(xm4${side}b)}] [expr {$xc + $e(xm4${side}b)}] \
        [expr {$y_sink_low - 2.45}] [expr {$y_sink_low - 0.25}]

    # vss between the sink rows, on the tap strip between them
    tie_half xm4${side}a 0 lower
    tie_half xm4${side}b 0 upper
    sheet [expr {$xc - $e(xm4${side}a)}] [expr {$xc + $e(xm4${side}a)}] \
        [expr {$y_sink_low + 0.25}] [expr {$y_sink_high - 0.25}]
    rect via1 [expr {$xc - $e(xm4${side}a) + 0.3}] 3.87 [expr {$xc + $e(xm4${side}a) - 0.3}] 4.13

    # Metal3 straps across the sink rows, alternately sp and vss
    set count 8
    set strap_pitch [expr {2.0 * ($e(xm4${side}a) - 1.2) / ($count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        set xs [expr {$xc + $sign * (-$e(xm4${side}a) + 1.2 + $k * $strap_pitch)}]
        if {$k % 2 == 0} {
            rect m3 [expr {$xs - 1.0}] [expr {$y_sink_low - 2.45}] [expr {$xs + 1.0}] 12.0
            rect via2 [expr {$xs - 0.8}] [expr {$y_sink_low - 2.15}] [expr {$xs + 0.8}] [expr {$y_sink_low - 0.55}]
            rect via2 [expr {$xs - 0.8}] [expr {$y_sink_high + 0.55}] [expr {$xs + 0.8}] 11.7
        } else {
            rect m3 [expr {$xs - 1.0}] [lindex $y_vss_rail 0] [expr {$xs + 1.0}] [expr {$y_sink_high - 0.25}]
            rect via2 [expr {$xs - 0.8}] [expr {$y_sink_low + 0.55}] [expr {$xs + 0.8}] [expr {$y_sink_high - 0.55}]
        }
    }

    # vss rail under the columns
    set x_rail_inner [expr {$xc - $sign * ($e(xm4${side}a) + 1.0)}]
    set x_rail_outer [expr {$sign * ($x_outer_tap + 0.3)}]
    rect m3 $x_rail_inner [lindex $y_vss_rail 0] $x_rail_outer [lindex $y_vss_rail 1]
    rect via2 [expr {$x_rail_inner + $sign * 0.2}] [expr {[lindex $y_vss_rail 0] + 0.2}] \
        [expr {$x_rail_outer - $sign * 0.2}] [expr {[lindex $y_vss_rail 1] - 0.2}]
    set x_tap_inner [expr {$sign * ($column_x - [half xm4pa] - 0.15)}]
    rect via1 [expr {$x_tap_inner + $sign * 0.3}] [expr {$y_vss_tap - 0.13}] \
        [expr {$sign * ($x_outer_tap - 0.3)}] [expr {$y_vss_tap + 0.13}]
}

# vdd rail, and the metal2 over the well tap that feeds it
set x_rail [expr {$x_well - 0.5}]
rect m2 [expr {-$x_rail}] 35.5 $x_rail [lindex $y_vdd_rail 1]
rect via1 [expr {-$x_rail + 0.3}] [expr {$y_ntap - 0.13}] [expr {$x_rail - 0.3}] [expr {$y_ntap + 0.13}]
rect m3 [expr {-$x_rail}] [lindex $y_vdd_rail 0] $x_rail [lindex $y_vdd_rail 1]
rect via2 [expr {-$x_rail + 0.2}] 35.65 [expr {$x_rail - 0.2}] 36.25
foreach sign {-1 1} {
    set xc [expr {$sign * $column_x}]
    set e6 [expr {[half xm6p] + 0.2}]
    rect via2 [expr {$xc - $e6 + 0.2}] [expr {[lindex $y_vdd_rail 0] + 0.2}] \
        [expr {$xc + $e6 - 0.2}] 35.3
}

# Bottom metal2 rail joins both halves under the centre. The MIMs keep
# metal3 out, so this rail alone carries the n half's sink current to the
# vss pin: 2.6 um holds 7 mA average and 16 mA rms.
rect m2 [expr {-$x_outer_tap - 0.3}] [lindex $y_vss_rail 0] [expr {$x_outer_tap + 0.3}] [lindex $y_vss_rail 1]

# GATES
set enb_end [expr {$x_pulldown + 0.3}]
rect m3 [expr {-$enb_end}] [lindex $y_enb_bar 0] $enb_end [lindex $y_enb_bar 1]

foreach side {p n} sign {-1 1} {
    # Headers on enb
    set b [expr {$sign * ($column_x - [half xm6p] - 1.0)}]
    exit_stub xm6$side $sign $b
    via 2 [expr {$b - 0.2}] [expr {$y_header - 0.2}] [expr {$b + 0.2}] [expr {$y_header + 0.2}]

    # Followers on the drain line of their own side
    set xl [expr {$sign * $x_dp_line}]
    exit_stub xm3$side $sign [expr {$xl - $sign * 0.3}]
    stack 2 4 [expr {$xl - 0.3}] [expr {$y_follower - 0.3}] [expr {$xl + 0.3}] [expr {$y_follower + 0.3}]

    # Cascodes to the top head of the damping resistor
    set xr [expr {$sign * $damping_x}]
    set xh [expr {$xr + $sign * 2.2}]
    exit_stub xm5$side $sign $xh
    rect m2 [expr {$xh - 0.6}] [expr {$y_cascode - 0.36}] [expr {$xh + 0.6}] [lindex [head xrc$side top] 1]
    rect via1 [expr {$xh - 0.5}] [expr {[lindex [head xrc$side top] 0] + 0.1}] \
        [expr {$xh + 0.5}] [expr {[lindex [head xrc$side top] 1] - 0.1}]

    # Sinks to the bottom plate of their own MIM, widened outside the
    # capacitor to take the vias
    lassign [mim_bottom xcc$side] bx1 by1 bx2 by2
    set xg [expr {$sign > 0 ? $bx2 : $bx1}]
    rect m3 [expr {$xg - 1.3}] [expr {$y_sink_low - 0.6}] [expr {$xg + 1.3}] [expr {$y_sink_high + 0.6}]
    foreach row [list xm4${side}a xm4${side}b] {
        set y [field $row y]
        exit_stub $row $sign [expr {$xg + $sign * 0.25}]
        rect via2 [expr {$xg + $sign * 0.3}] [expr {$y - 0.2}] [expr {$xg + $sign * 0.9}] [expr {$y + 0.2}]
    }
}

# Inverter: sources to the rails, drains to enb, gates joined on en
rect m1 -0.35 24.61 -0.09 25.05
rect via1 -0.35 24.7 -0.09 24.96
rect m2 -1.3 [lindex $y_vss_rail 0] -0.7 25.015
rect m2 -1.3 24.645 -0.035 25.015
rect m1 0.09 25.61 0.35 26.05
rect via1 0.09 25.7 0.35 25.96
rect m1 0.09 30.21 0.35 30.65
rect via1 0.09 30.3 0.35 30.56
rect m2 0.035 25.645 0.5 [lindex $y_enb_bar 1]
via 2 0.1 31.75 0.45 32.25
rect m1 -0.35 32.91 -0.09 33.89
rect via1 -0.35 33.0 -0.09 33.8
rect m2 -0.45 32.9 -0.0 [lindex $y_vdd_rail 1]
via 2 -0.4 33.1 -0.05 33.6
rect m1 -0.145 26.66 0.145 29.84

# Spare gate contacts grown to the minimum metal1 area, and a substrate tap
# beside M9 on the vss spine
rect m1 -0.145 34.16 0.145 34.46
rect m1 -0.145 24.04 0.145 24.34
tap -1.5 0.5 23.0
rect via1 -1.13 22.87 -0.87 23.13

# Pull-downs: drain to the output track, source to the outer tap, gate
# down from the enb bar
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $x_pulldown}]
    set xdrain [expr {$x - $sign * 0.22}]
    set xsource [expr {$x + $sign * 0.22}]
    rect m1 [expr {$xdrain - 0.13}] 23.51 [expr {$xdrain + 0.13}] 24.19
    rect via1 [expr {$xdrain - 0.13}] 23.6 [expr {$xdrain + 0.13}] 24.1
    rect m2 [expr {$xdrain - 0.25}] 23.54 [expr {$xdrain + 0.25}] 24.16
    via 2 [expr {$xdrain - 0.2}] 23.65 [expr {$xdrain + 0.2}] 24.05
    rect m3 [expr {$xdrain - 0.3}] [lindex $y_out_track 0] [expr {$xdrain + 0.3}] 24.11
    rect m1 [expr {$sign * ($x_outer_tap + 0.2)}] 23.6 [expr {$xsource - $sign * 0.115}] 24.4
    rect m1 [expr {$x - 0.145}] 24.66 [expr {$x + 0.145}] 24.95
    rect m1 [expr {$x - 0.145}] 23.04 [expr {$x + 0.145}] 23.34
    rect m1 [expr {$x - 0.2}] 24.9 [expr {$x + 0.2}] 26.1
    rect via1 [expr {$x - 0.13}] 25.6 [expr {$x + 0.13}] 25.9
    rect m2 [expr {$x - 0.3}] 25.5 [expr {$x + 0.3}] [lindex $y_enb_bar 1]
    rect via2 [expr {$x - 0.2}] 31.8 [expr {$x + 0.2}] 32.2
}

# CROSS DRIVE AND BIAS
# Each drain line drops to the MIM of the other side through a metal3 jog,
# dp above dn, with a metal4 riser onto the top plate.
foreach side {p n} sign {-1 1} other {n p} level {12.3 10.5} {
    set xl [expr {$sign * $x_dp_line}]
    set xrise [expr {-$sign * 10.0}]
    rect m4 [expr {$xl - 0.5}] [expr {$level - 0.5}] [expr {$xl + 0.5}] [lindex $y_port 1]
    rect m3 [expr {min($xl, $xrise) - 0.96}] [expr {$level - 0.5}] [expr {max($xl, $xrise) + 0.96}] [expr {$level + 0.5}]
    rect via3 [expr {$xl - 0.3}] [expr {$level - 0.3}] [expr {$xl + 0.3}] [expr {$level + 0.3}]
    rect via3 [expr {$xrise - 0.7}] [expr {$level - 0.3}] [expr {$xrise + 0.7}] [expr {$level + 0.3}]
    lassign [mim_top xcc$other] tx1 ty1 tx2 ty2
    rect m4 [expr {$xrise - 0.96}] [expr {$ty2 - 0.5}] [expr {$xrise + 0.96}] [expr {$level + 0.5}]
}

# Sink chokes: bottom heads to their own bottom plate, top heads to vsink
foreach side {p n} sign {-1 1} {
    set x [expr {$sign * $choke_x}]
    lassign [head xrg$side bottom] h1 h2
    stack 1 3 [expr {$x - 0.24}] $h1 [expr {$x + 0.24}] $h2
    lassign [mim_bottom xcc$side] bx1 by1 bx2 by2
    set xb [expr {$sign > 0 ? $bx1 : $bx2}]
    rect m3 [expr {$x - $sign * 0.3}] [expr {$h1 - 0.06}] [expr {$xb - $sign * 0.5}] [expr {$h2 + 0.06}]
    rect m3 [expr {$xb - $sign * 0.5}] [expr {$h1 - 0.06}] [expr {$xb + $sign * 0.5}] [expr {$by1 + 0.5}]
}
lassign [head xrgp top] v1 v2
set y_vsink [expr {($v1 + $v2) / 2.0}]
rect m1 [expr {-$choke_x - 0.125}] [expr {$y_vsink - 0.3}] [expr {$choke_x + 0.125}] [expr {$y_vsink + 0.3}]
set xv [expr {-$x_bias_line}]
stack 1 4 [expr {$xv - 0.24}] [expr {$y_vsink - 0.24}] [expr {$xv + 0.24}] [expr {$y_vsink + 0.24}]
rect m4 [expr {$xv - 0.3}] [expr {$y_vsink - 0.3}] [expr {$xv + 0.3}] [lindex $y_port 1]

# Damping resistors: bottom heads on a vcas bar
lassign [head xrcp bottom] c1 c2
set xa [expr {$damping_x - 2.5}]
set xb [expr {$damping_x - 1.0}]
foreach sign {-1 1} {
    stack 1 3 [expr {min($sign * $xa, $sign * $xb)}] $c1 [expr {max($sign * $xa, $sign * $xb)}] $c2
}
rect m3 [expr {-$xb}] [expr {$c1 - 0.06}] $xb [expr {$c2 + 0.06}]
set xv $x_bias_line
rect via3 [expr {$xv - 0.2}] [expr {$c1 + 0.2}] [expr {$xv + 0.2}] [expr {$c2 - 0.2}]
rect m4 [expr {$xv - 0.3}] $c1 [expr {$xv + 0.3}] [lindex $y_port 1]

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}
lassign $y_port p1 p2
pin dp m4 [expr {-$x_dp_line - 0.5}] $p1 [expr {-$x_dp_line + 0.5}] $p2
pin dn m4 [expr {$x_dp_line - 0.5}] $p1 [expr {$x_dp_line + 0.5}] $p2
pin vsink m4 [expr {-$x_bias_line - 0.3}] $p1 [expr {-$x_bias_line + 0.3}] $p2
pin vcas m4 [expr {$x_bias_line - 0.3}] $p1 [expr {$x_bias_line + 0.3}] $p2
pin outp m3 [expr {-$column_x - 0.5}] [expr {[lindex $y_out_track 0] + 0.2}] \
    [expr {-$column_x + 0.5}] [expr {[lindex $y_out_track 1] - 0.2}]
pin outn m3 [expr {$column_x - 0.5}] [expr {[lindex $y_out_track 0] + 0.2}] \
    [expr {$column_x + 0.5}] [expr {[lindex $y_out_track 1] - 0.2}]
pin en m1 -0.145 27.5 0.145 29.0
pin vdd m3 -0.5 34.0 0.5 35.0
pin vss m3 [expr {-$column_x - 0.5}] [expr {[lindex $y_vss_rail 0] + 0.2}] \
    [expr {-$column_x + 0.5}] [expr {[lindex $y_vss_rail 1] - 0.2}]

# OUTPUT
select top cell
cd $magdir
writeall force
gds write ../sf_buffer.gds
quit -noprompt
