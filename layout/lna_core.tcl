# SIZES
set pair_fingers 72         ;# M1, each of the four halves
set pair_width 5
set pair_length 0.15
set mb_fingers 6
set dummy_fingers 2
set cascode_fingers 72      ;# M2 on each side, drawn as two halves
set cascode_length 0.25
set replica_fingers 3       ;# M2R
set switch_width 4
set switch_length 0.15
set hold_width 0.42
set hold_length 1
set diode_width 0.5         ;# Mc
set diode_length 1
set unit_size 5.5
set bit_units {1 2 4 8 16}  ;# t0 to t4
set cfix_size 16.8
set ccas_size 30
set cbias_size 30
set csink_size 20
set load_width 5.73
set load_length 4.89
set choke_width 0.35
set rc_length 40
set rb_length 43
set rsink_length 21.5

set outdir build/layout
file mkdir $outdir
file delete {*}[glob -nocomplain $outdir/*.mag]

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
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load lna_core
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
proc mos {name x y width length fingers args} {
    global dev
    place $name sky130_fd_pr__nfet_01v8 $x $y w $width l $length nf $fingers guard 0 {*}$args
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

# Gate ring on metal1 from x1 to x2 around devices of width w centred on
# y: straps over both rows of gate contacts, and bars at the ends
proc ring_span {x1 x2 y w {bar 0.3}} {
    set lo [expr {$w / 2.0 + 0.16}]
    set hi [expr {$w / 2.0 + 0.46}]
    rect m1 $x1 [expr {$y + $lo}] $x2 [expr {$y + $hi}]
    rect m1 $x1 [expr {$y - $hi}] $x2 [expr {$y - $lo}]
    rect m1 $x1 [expr {$y - $hi}] [expr {$x1 + $bar}] [expr {$y + $hi}]
    rect m1 [expr {$x2 - $bar}] [expr {$y - $hi}] $x2 [expr {$y + $hi}]
}

# Ring around one device, returning its outer x extent
proc ring {name {bar 0.3}} {
    set x [field $name x]
    set outer [expr {[half $name] + 0.3 + $bar}]
    ring_span [expr {$x - $outer}] [expr {$x + $outer}] [field $name y] [field $name w] $bar
    return [list [expr {$x - $outer}] [expr {$x + $outer}]]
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

# A dummy is one metal1 block over its stripes and gate contacts
proc dummy_block {name} {
    set x [field $name x]
    set y [field $name y]
    set h [expr {[half $name] + 0.115}]
    set v [expr {[field $name w] / 2.0 + 0.46}]
    rect m1 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    return [list [expr {$x - $h}] [expr {$x + $h}]]
}

# Tap strip on metal1, centred on yc, to the substrate or to an nwell
proc tap {x1 x2 yc {diff psd} {contact psc}} {
    rect $diff [expr {$x1 - 0.12}] [expr {$yc - 0.145}] [expr {$x2 + 0.12}] [expr {$yc + 0.145}]
    rect $contact $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$yc - 0.085}] [expr {$x2 + 0.08}] [expr {$yc + 0.085}]
    rect mcon $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$yc - 0.2}] [expr {$x2 + 0.06}] [expr {$yc + 0.2}]
}

# MIM capacitors are placed by the centre of the capacitor itself. The
# generator puts its bottom-plate contact on the right, which shifts the cell.
set mim_shift 0.73
proc mim {name size cx cy} {
    global mim_shift caps
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$cx + $mim_shift}] $cy w $size l $size
    set caps($name) [list $cx $cy $size]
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
    lassign $caps($name) cx cy s
    set e [expr {$s / 2.0 + 0.2}]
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

load lna_core

# FLOORPLAN
set pair_pitch [pitch $pair_length]
set pair_half [expr {$pair_fingers * $pair_pitch / 2.0}]
set pair_ring [expr {$pair_half + 0.6}]
set mb_half [expr {$mb_fingers * $pair_pitch / 2.0}]
set mb_ring [expr {$mb_half + 0.9}]
set ring_gap 1.0
set x_na [expr {-($mb_ring + $ring_gap + $pair_ring)}]
set x_pa [expr {$x_na - 2.0 * $pair_ring - $ring_gap}]
set x_nb [expr {-$x_na}]
set x_pb [expr {-$x_pa}]
set dummy_half [expr {$dummy_fingers * $pair_pitch / 2.0 + 0.115}]
set x_dummy [expr {-$x_pa + $pair_ring + 0.3 + $dummy_half}]

# Heights above and below row 1, which is centred on y = 0
set strap [expr {$pair_width / 2.0 + 0.46}]
set y_tap_top [expr {$strap + 3.9}]
set y_tap_bottom [expr {-$y_tap_top}]
set y2 [expr {$strap + 5.3 + $pair_width / 2.0 - 0.15}]
set y_tap_row2 [expr {$y2 + $pair_width / 2.0 + 1.09}]
set t_top [expr {-$strap - 5.4}]
set y_switch [expr {$t_top - 4.0 - $switch_width / 2.0 - 0.76}]
set y_tap_switch [expr {$y_switch - $switch_width / 2.0 - 1.06}]
set row_pitch 6.6
set column_pitch 7.6
set bit_space 0.9         ;# keeps the plate 1.34 um from the next bit's bottom plate (capm.11)
set switch_tie [expr {$switch_width / 2.0 - 1.0}]
set y_unit0 [expr {$y_tap_switch - 0.2 - 0.3 - $unit_size / 2.0 - 0.2}]

# ROW 1: INPUT PAIR AND MB
# Metal1 covers only the quarter of each stripe that its via needs, which
# keeps the stripes' fringe off the gates.
set pair_cover {viasrc -25 viadrn +25}
set pair_tie [expr {$pair_width / 2.0 - 1.25}]
mos xm1pa $x_pa 0 $pair_width $pair_length $pair_fingers {*}$pair_cover
mos xm1na $x_na 0 $pair_width $pair_length $pair_fingers {*}$pair_cover
mos xmb 0 0 $pair_width $pair_length $mb_fingers {*}$pair_cover
mos xm1nb $x_nb 0 $pair_width $pair_length $pair_fingers {*}$pair_cover
mos xm1pb $x_pb 0 $pair_width $pair_length $pair_fingers {*}$pair_cover
mos xdummyl [expr {-$x_dummy}] 0 $pair_width $pair_length $dummy_fingers
mos xdummyr $x_dummy 0 $pair_width $pair_length $dummy_fingers

# ROW 2: CASCODES AND M2R
set cascode_half_fingers [expr {$cascode_fingers / 2}]
set cascode_rest [expr {$cascode_fingers - $cascode_half_fingers}]
mos xm2pa $x_pa $y2 $pair_width $cascode_length $cascode_half_fingers viasrc -50 viadrn +50
mos xm2na $x_na $y2 $pair_width $cascode_length $cascode_half_fingers viasrc -50 viadrn +50
mos xm2r 0 $y2 $pair_width $cascode_length $replica_fingers viasrc -50 viadrn +50
mos xm2nb $x_nb $y2 $pair_width $cascode_length $cascode_rest viasrc -50 viadrn +50
mos xm2pb $x_pb $y2 $pair_width $cascode_length $cascode_rest viasrc -50 viadrn +50
set row2_end [expr {$x_pb + [half xm2pb] + 0.6}]

# TRIM BANKS
# Each bank is a row of columns of four units, the largest bit outermost,
# with its switch and hold device above its own columns.
set bank_inner 4.91         ;# innermost column centre from the axis
proc bank_columns {} {
    global bit_units
    set columns {}
    for {set bit [expr {[llength $bit_units] - 1}]} {$bit >= 0} {incr bit -1} {
        set units [lindex $bit_units $bit]
        while {$units > 0} {
            lappend columns [list $bit [expr {min($units, 4)}]]
            incr units -4
        }
    }
    return $columns
}
set columns [bank_columns]
set column_count [llength $columns]

# Bottom plates of different bits stand 1.2 um apart
set column_offset([expr {$column_count - 1}]) $bank_inner
for {set j [expr {$column_count - 2}]} {$j >= 0} {incr j -1} {
    set column_offset($j) [expr {$column_offset([expr {$j + 1}]) + $column_pitch}]
    if {[lindex $columns $j 0] != [lindex $columns [expr {$j + 1}] 0]} {
        set column_offset($j) [expr {$column_offset($j) + $bit_space}]
    }
}

foreach side {p n} sign {-1 1} {
    for {set j 0} {$j < $column_count} {incr j} {
        lassign [lindex $columns $j] bit rows
        set column_x($side,$j) [expr {$sign * $column_offset($j)}]
        set cx $column_x($side,$j)
        for {set r 0} {$r < $rows} {incr r} {
            mim xc${side}_${j}_$r $unit_size $cx [expr {$y_unit0 - $r * $row_pitch}]
        }
    }

    # Cfix outboard of the largest bit
    set cx0 $column_x($side,0)
    set cfix_offset [expr {$unit_size / 2.0 + 0.2 + 1.2 + $cfix_size / 2.0 + 0.2 + 1.46}]
    mim xcfix$side $cfix_size [expr {$cx0 + $sign * $cfix_offset}] \
        [expr {$y_unit0 + $unit_size / 2.0 - $cfix_size / 2.0}]

    # Switches and holds, over the columns of their own bit
    foreach bit {0 1 2 3 4} {
        set xs {}
        for {set j 0} {$j < $column_count} {incr j} {
            if {[lindex $columns $j 0] == $bit} {lappend xs $column_x($side,$j)}
        }
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set fingers [lindex $bit_units $bit]
        set x_switch [expr {$centre - 0.96}]
        mos xs${side}$bit $x_switch $y_switch $switch_width $switch_length $fingers \
            viasrc +25 viadrn -25
        set x_hold [expr {$x_switch + $fingers * $pair_pitch / 2.0 + 1.675}]
        mos xh${side}$bit $x_hold [expr {$y_switch + 1.05}] $hold_width $hold_length 1
        set switch_x($side,$bit) $x_switch
        set hold_x($side,$bit) $x_hold
    }
}

# BIAS
set x_choke [expr {$x_dummy + 3.5}]
set y_choke [expr {$y_tap_top + 0.75 + $rb_length / 2.0 + 2.05}]
resistor xrbp sky130_fd_pr__res_high_po_0p35 [expr {-$x_choke}] $y_choke $choke_width $rb_length
resistor xrbn sky130_fd_pr__res_high_po_0p35 $x_choke $y_choke $choke_width $rb_length

# Loads and their end dummies as one generator array. The p segments are the
# inner pair, because a drop from an outer segment to dp would meet the drain
# plate of an n cascode half.
set load_order {dummy n p p n dummy}
set load_count [llength $load_order]
set load_pitch [expr {$load_width + 0.48}]
set load_edge [expr {($load_count - 1) * $load_pitch / 2.0 + $load_width / 2.0}]
set y_dn_top [expr {$y2 + 5.8}]
set y_load [expr {$y_dn_top + 0.45 + 2.02 + $load_length / 2.0}]
place xrl sky130_fd_pr__res_high_po_5p73 0 $y_load w $load_width l $load_length \
    nx $load_count guard 0
for {set i 0} {$i < $load_count} {incr i} {
    set res(xrl$i) [list [expr {($i - ($load_count - 1) / 2.0) * $load_pitch}] $y_load $load_length]
}

# xrc stands beside ccas, so the precharge has the space above the loads. Its
# bottom head is vcas and its top head takes the header.
set x_rc [expr {($x_nb + $x_pb) / 2.0 + 2.0}]
set y_rc [expr {$y_load + $load_length / 2.0 + 2.0 + $rc_length / 2.0}]
resistor xrc sky130_fd_pr__res_high_po_0p35 $x_rc $y_rc $choke_width $rc_length

# Decaps over the row ends. csink sits above the vdd bar, its bottom plate
# reaching the tap through the gap between two cascode halves.
set x_vcas [expr {($x_nb + $x_pb) / 2.0}]
set bias_edge [expr {$x_dummy - 0.6}]
set y_decap [expr {$y_dn_top + 1.8 + $cbias_size / 2.0 + 0.2}]
mim xcbias $cbias_size [expr {-$bias_edge + $cbias_size / 2.0 + 0.2}] $y_decap
set ccas_left [expr {max($bias_edge - $ccas_size - 1.86, $x_vcas + 2.0)}]
mim xccas $ccas_size [expr {$ccas_left + $ccas_size / 2.0 + 0.2}] $y_decap
set cbias_right [expr {-$bias_edge + $cbias_size + 1.86}]
set csink_left [expr {max(($x_pa + $x_na) / 2.0, $cbias_right + 4.84)}]
set csink_bottom [expr {$y_load + $load_length / 2.0 + 3.36}]
mim xcsink $csink_size [expr {$csink_left + $csink_size / 2.0 + 0.2}] \
    [expr {$csink_bottom + $csink_size / 2.0 + 0.2}]

# xrsink's top head rises in metal1 to the iref bus past the left end of the
# pfet row, so it stands nearer cbias than csink to keep that riser off the
# nwell tap.
set y_rsink [expr {$csink_bottom + 2.7 + $rsink_length / 2.0}]
resistor xrsink sky130_fd_pr__res_high_po_0p35 [expr {$csink_left - 3.5}] $y_rsink \
    $choke_width $rsink_length

# Mc beside the column that takes vcas out between two cascode halves
mos xmc [expr {$x_vcas - 4.5}] [expr {$y_load + 1.0}] $diode_width $diode_length 1
set x_edge [expr {$x_choke + 7.0}]

# TRACKS AND TRUNKS
set strap_lo [expr {$pair_width / 2.0 + 0.16}]
set inp_trunk [list [expr {$strap + 0.9}] [expr {$strap + 1.4}]]
set inn_trunk [list [expr {-$strap - 1.4}] [expr {-$strap - 0.9}]]
set dsp_track [list [expr {$strap + 2.3}] [expr {$strap + 3.5}]]
set dsn_track [list [expr {$strap + 3.8}] [expr {$strap + 5.0}]]
set srcp_track [list [expr {-$strap - 3.5}] [expr {-$strap - 2.3}]]
set srcn_track [list [expr {-$strap - 5.0}] [expr {-$strap - 3.8}]]
set dp_track [list [expr {$y2 + 3.2}] [expr {$y2 + 4.3}]]
set dn_track [list [expr {$y2 + 4.7}] [expr {$y2 + 5.8}]]
set pair_plate [expr {$pair_half + 0.3}]
set neck 4.0                ;# half width of a plate where it crosses the gate metal
set cascode_plate [expr {[half xm2pa] + 0.3}]
set x_inp [expr {-$x_choke}]
set x_inn $x_choke

# Via2 along a horizontal metal3 track, inside a plate from x1 to x2
proc track_via {track x1 x2} {
    rect via2 [expr {$x1 + 0.2}] [expr {[lindex $track 0] + 0.15}] \
        [expr {$x2 - 0.2}] [expr {[lindex $track 1] - 0.15}]
}

# ROW 1 WIRING
# Sources go down to their metal3 track and drains up through a metal2
# column that is also the source bus of the cascode above.
foreach name {xm1pa xm1na xm1nb xm1pb} side {p n n p} {
    set x [field $name x]
    lassign [ring $name] left right
    tie $name 0 -2.3 [expr {-$pair_tie}]
    tie $name 1 $pair_tie 2.3
    set track [set src${side}_track]
    rect m2 [expr {$x - $pair_plate}] -2.35 [expr {$x + $pair_plate}] [expr {-$pair_tie + 0.15}]
    rect m2 [expr {$x - $neck}] [lindex $track 1] [expr {$x + $neck}] -2.35
    rect m2 [expr {$x - $cascode_plate}] [lindex $track 0] [expr {$x + $cascode_plate}] [lindex $track 1]
    track_via $track [expr {$x - $cascode_plate}] [expr {$x + $cascode_plate}]
    rect m2 [expr {$x - $pair_plate}] [expr {$pair_tie - 0.15}] [expr {$x + $pair_plate}] 2.35
    rect m2 [expr {$x - $neck}] 2.35 [expr {$x + $neck}] [lindex $dsp_track 0]
    rect m2 [expr {$x - $cascode_plate}] [lindex $dsp_track 0] [expr {$x + $cascode_plate}] [expr {$y2 - 0.25}]
    track_via [set ds${side}_track] [expr {$x - $cascode_plate}] [expr {$x + $cascode_plate}]

    # Risers at the ends of the ring keep the gate off the plates
    foreach edge [list $left [expr {$right - 1.0}]] {
        if {$side eq "p"} {
            rect m1 $edge $strap [expr {$edge + 1.0}] [lindex $inp_trunk 1]
        } else {
            rect m1 $edge [lindex $inn_trunk 0] [expr {$edge + 1.0}] [expr {-$strap}]
        }
    }
}

# MB: source to the tap below, drain up to M2R as net x, gate to iref
ring xmb 0.6
tie xmb 0 -2.3 [expr {-$pair_tie}]
tie xmb 1 $pair_tie 2.3
set mb_plate [expr {$mb_half + 0.3}]
rect m2 [expr {-$mb_plate}] [expr {$y_tap_bottom - 0.2}] $mb_plate [expr {-$pair_tie + 0.15}]
rect via1 [expr {-$mb_plate + 0.2}] [expr {$y_tap_bottom - 0.13}] \
    [expr {$mb_plate - 0.2}] [expr {$y_tap_bottom + 0.13}]
set x_column 1.25
rect m2 [expr {-$x_column}] [expr {$pair_tie - 0.15}] $x_column [expr {$y2 - 0.25}]
set iref_column {1.75 2.25}
rect m1 [expr {$mb_ring - 0.6}] $strap_lo $mb_ring [expr {$strap + 0.16}]
via 1 1.85 [expr {$strap_lo + 0.08}] 2.15 [expr {$strap_lo + 0.38}]

# Dummies tie to the tap strip on the side free of gate trunks
lassign [dummy_block xdummyl] left right
rect m1 $left $y_tap_bottom $right [expr {-$strap}]
lassign [dummy_block xdummyr] left right
rect m1 $left $strap $right $y_tap_top

# Gate trunks, each ending in a stack down to its bank's top plates
rect m1 [expr {$x_inp - 1.0}] [lindex $inp_trunk 0] [expr {$x_pb + $pair_ring}] [lindex $inp_trunk 1]
rect m1 [expr {$x_na - $pair_ring}] [lindex $inn_trunk 0] [expr {$x_inn + 1.0}] [lindex $inn_trunk 1]
set inp_end [list [lindex $inp_trunk 0] [expr {[lindex $inp_trunk 0] + 0.8}]]
set inn_end [list [expr {[lindex $inn_trunk 1] - 0.8}] [lindex $inn_trunk 1]]
rect m1 [expr {$x_inp - 1.0}] [lindex $inp_end 0] [expr {$x_inp + 1.0}] [lindex $inp_end 1]
stack 1 4 [expr {$x_inp - 0.9}] [expr {[lindex $inp_end 0] + 0.1}] \
    [expr {$x_inp + 0.9}] [expr {[lindex $inp_end 1] - 0.1}]
rect m1 [expr {$x_inn - 1.0}] [lindex $inn_end 0] [expr {$x_inn + 1.0}] [lindex $inn_end 1]
stack 1 4 [expr {$x_inn - 0.9}] [expr {[lindex $inn_end 0] + 0.1}] \
    [expr {$x_inn + 0.9}] [expr {[lindex $inn_end 1] - 0.1}]

# Tracks joining the halves
rect m3 [expr {$x_pa - $cascode_plate}] [lindex $dsp_track 0] [expr {$x_pb + $cascode_plate}] [lindex $dsp_track 1]
rect m3 [expr {$x_na - $cascode_plate}] [lindex $dsn_track 0] [expr {$x_nb + $cascode_plate}] [lindex $dsn_track 1]
rect m3 [expr {$x_pa - $pair_plate}] [lindex $srcp_track 0] [expr {$x_pb + $pair_plate}] [lindex $srcp_track 1]
rect m3 [expr {$x_na - $pair_plate}] [lindex $srcn_track 0] [expr {$x_pb + $pair_plate}] [lindex $srcn_track 1]

# ROW 2 WIRING
ring_span [expr {-$row2_end}] $row2_end $y2 $pair_width
foreach name {xm2pa xm2na xm2nb xm2pb} side {p n n p} {
    set x [field $name x]
    set plate [expr {[half $name] + 0.3}]
    tie $name 0 [expr {$y2 - 2.3}] [expr {$y2 - 0.4}]
    tie $name 1 [expr {$y2 + 0.4}] [expr {$y2 + 2.3}]
    rect m2 [expr {$x - $plate}] [expr {$y2 - 2.35}] [expr {$x + $plate}] [expr {$y2 - 0.25}]
    set track [set d${side}_track]
    rect m2 [expr {$x - $plate}] [expr {$y2 + 0.25}] [expr {$x + $plate}] [lindex $track 1]
    track_via $track [expr {$x - $plate}] [expr {$x + $plate}]
}
rect m3 [expr {$x_pa - $cascode_plate}] [lindex $dp_track 0] [expr {$x_pb + $cascode_plate}] [lindex $dp_track 1]
rect m3 [expr {$x_na - $cascode_plate}] [lindex $dn_track 0] [expr {$x_nb + $cascode_plate}] [lindex $dn_track 1]

# M2R: source on the x column, drain out to the iref column
tie xm2r 0 [expr {$y2 - 2.3}] [expr {$y2 - 0.4}]
tie xm2r 1 [expr {$y2 + 0.4}] [expr {$y2 + 2.3}]
rect m2 [expr {-$x_column}] [expr {$y2 - 2.35}] $x_column [expr {$y2 - 0.25}]
rect m2 [expr {-[half xm2r] - 0.3}] [expr {$y2 + 0.25}] [lindex $iref_column 1] [expr {$y2 + 2.35}]

# Cascode gates leave the ring through a column to the bias
rect m1 [expr {$x_vcas - 0.4}] [expr {$y2 + $strap_lo}] [expr {$x_vcas + 0.4}] [expr {$y2 + $strap + 0.14}]
via 1 [expr {$x_vcas - 0.15}] [expr {$y2 + $strap_lo + 0.08}] \
    [expr {$x_vcas + 0.15}] [expr {$y2 + $strap_lo + 0.38}]

# TRIM BANKS WIRING
set bar_lo [expr {$y_unit0 + $unit_size / 2.0 + 0.55}]
set bar_hi [expr {$bar_lo + 0.6}]
proc t_line {bit} {
    global t_top
    set top [expr {$t_top - (4 - $bit) * 0.8}]
    return [list [expr {$top - 0.4}] $top]
}
set t_left 0
set t_right 0

foreach side {p n} sign {-1 1} {
    # Bottom plates merged bit by bit
    set bank_left 1e9
    set bank_right -1e9
    foreach bit {0 1 2 3 4} {
        set xs {}
        set rows 0
        for {set j 0} {$j < $column_count} {incr j} {
            if {[lindex $columns $j 0] == $bit} {
                lappend xs $column_x($side,$j)
                set rows [expr {max($rows, [lindex $columns $j 1])}]
            }
        }
        set low [expr {$y_unit0 - ($rows - 1) * $row_pitch - $unit_size / 2.0 - 0.2}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $unit_size / 2.0 - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $unit_size / 2.0 + 0.2 + 1.46}]
        rect m3 $x1 $low $x2 [expr {$y_unit0 + $unit_size / 2.0 + 0.2}]
        set bank_left [expr {min($bank_left, $x1)}]
        set bank_right [expr {max($bank_right, $x2)}]
    }

    # Top plates: a metal4 spine up each column to one bar across the bank
    for {set j 0} {$j < $column_count} {incr j} {
        set cx $column_x($side,$j)
        set rows [lindex $columns $j 1]
        rect m4 [expr {$cx - 1.5}] [expr {$y_unit0 - ($rows - 1) * $row_pitch}] \
            [expr {$cx + 1.5}] $bar_lo
    }

    # Cfix rises to the bar under the gate trunk. Keep the riser narrower than
    # 3 um. Wider, it counts as large metal4 and brings the plate's 0.4 um halo
    # (met4.5a) up to the bar and the trunk.
    lassign $caps(xcfix$side) cx_fix
    lassign [mim_top xcfix$side] px1 py1 px2 py2
    set x_gate [expr {$sign * $x_choke}]
    set x_riser [expr {min(max($x_gate, $px1 + 0.96), $px2 - 0.96)}]
    rect m4 [expr {$x_riser - 0.96}] [expr {$py2 - 0.5}] [expr {$x_riser + 0.96}] $bar_lo
    rect m4 [expr {min($x_gate - 0.96, $x_riser - 0.96, $bank_left)}] $bar_lo \
        [expr {max($x_gate + 0.96, $x_riser + 0.96, $bank_right - 2.0)}] $bar_hi

    # Switches and holds
    set rail_left 1e9
    set rail_right -1e9
    foreach bit {0 1 2 3 4} {
        set name xs${side}$bit
        set xs $switch_x($side,$bit)
        set xh $hold_x($side,$bit)
        set h [half $name]
        lassign [ring $name] left right
        set t_left [expr {min($t_left, $left)}]
        set t_right [expr {max($t_right, $right)}]
        set rail_left [expr {min($rail_left, $left)}]
        set rail_right [expr {max($rail_right, $xh + 1.0)}]
        tie $name 0 [expr {$y_switch + $switch_tie}] [expr {$y_switch + 1.7}]
        tie $name 1 [expr {$y_switch - 1.7}] [expr {$y_switch - $switch_tie}]
        rect m2 [expr {$xs - $h - 0.3}] [expr {$y_switch + 0.25}] [expr {$xs + $h + 0.3}] [expr {$y_switch + 1.85}]
        rect via2 [expr {$xs - $h - 0.1}] [expr {$y_switch + 0.45}] [expr {$xs + $h + 0.1}] [expr {$y_switch + 1.65}]
        rect m2 [expr {$xs - $h - 0.3}] [expr {$y_switch - 1.85}] [expr {$xh - 0.42}] [expr {$y_switch - 0.25}]

        # Bottom plates rise to the drain bus in metal3
        rect m3 [expr {$xs - $h}] [expr {$y_unit0 + $unit_size / 2.0}] [expr {$xs + $h}] [expr {$y_switch - 0.4}]
        rect via2 [expr {$xs - $h + 0.05}] [expr {$y_switch - 1.7}] [expr {$xs + $h - 0.05}] [expr {$y_switch - 0.45}]

        # Gate ring up to its trim line
        lassign [t_line $bit] t1 t2
        rect m1 [expr {$xs - 0.5}] [expr {$y_switch + $switch_width / 2.0 + 0.46}] [expr {$xs + 0.5}] $t2
        rect via1 [expr {$xs - 0.4}] [expr {$t2 - 0.33}] [expr {$xs + 0.4}] [expr {$t2 - 0.07}]

        # Hold: drain to the drain bus, source to the rail, gate to the tap
        set yh [field xh${side}$bit y]
        rect m1 [expr {$xh - 0.775}] [expr {$yh - 0.22}] [expr {$xh - 0.515}] [expr {$yh + 0.22}]
        rect via1 [expr {$xh - 0.775}] [expr {$yh - 0.13}] [expr {$xh - 0.515}] [expr {$yh + 0.13}]
        rect m2 [expr {$xh - 0.87}] [expr {$y_switch - 1.0}] [expr {$xh - 0.42}] [expr {$yh + 0.23}]
        rect m1 [expr {$xh + 0.515}] [expr {$yh - 0.22}] [expr {$xh + 0.775}] [expr {$yh + 0.22}]
        rect via1 [expr {$xh + 0.515}] [expr {$yh - 0.13}] [expr {$xh + 0.775}] [expr {$yh + 0.13}]
        rect m2 [expr {$xh + 0.415}] [expr {$yh - 0.235}] [expr {$xh + 0.885}] [expr {$yh + 0.235}]
        rect via2 [expr {$xh + 0.5}] [expr {$yh - 0.15}] [expr {$xh + 0.8}] [expr {$yh + 0.15}]
        rect m1 [expr {$xh - 0.2}] $y_tap_switch [expr {$xh + 0.2}] [expr {$yh - 0.4}]
    }

    # Source rail, fed from the pair's source track and reaching Cfix
    lassign [mim_bottom xcfix$side] fx1 fy1 fx2 fy2
    set rail_left [expr {min($rail_left, $cx_fix - 3.0)}]
    set rail_right [expr {max($rail_right, $cx_fix + 3.0)}]
    rect m3 $rail_left [expr {$y_switch + 0.3}] $rail_right [expr {$y_switch + 1.8}]
    rect m3 [expr {$cx_fix - 3.0}] [expr {$fy2 - 0.1}] [expr {$cx_fix + 3.0}] [expr {$y_switch + 0.3}]
    if {$side eq "p"} {
        set x_drop [expr {$x_pa - $pair_plate}]
        rect m3 $x_drop [lindex $srcp_track 0] [expr {$x_drop + 2.0}] [expr {$y_switch + 1.8}]
    } else {
        set x_drop [expr {$x_pb + $pair_plate}]
        rect m3 [expr {$x_drop - 2.0}] [lindex $srcn_track 0] $x_drop [expr {$y_switch + 1.8}]
    }

    # Gate trunk down to the top-plate bar
    if {$side eq "p"} {
        rect m4 [expr {$x_gate - 0.96}] $bar_lo [expr {$x_gate + 0.96}] [expr {[lindex $inp_end 1] - 0.04}]
    } else {
        rect m4 [expr {$x_gate - 0.96}] $bar_lo [expr {$x_gate + 0.96}] [expr {[lindex $inn_end 1] - 0.04}]
    }

    # Tap strip under the switches, joined to the one under row 1
    set x_side [expr {$sign * $x_edge}]
    if {$side eq "p"} {
        tap $x_side [expr {$rail_right + 0.5}] $y_tap_switch
    } else {
        tap [expr {$rail_left - 0.5}] $x_side $y_tap_switch
    }
    set x_vss [expr {$sign * ($x_edge - 0.4)}]
    rect m2 [expr {$x_vss - 0.3}] [expr {$y_tap_switch - 0.2}] [expr {$x_vss + 0.3}] [expr {$y_tap_bottom + 0.2}]
    rect via1 [expr {$x_vss - 0.15}] [expr {$y_tap_switch - 0.13}] [expr {$x_vss + 0.15}] [expr {$y_tap_switch + 0.13}]
    rect via1 [expr {$x_vss - 0.15}] [expr {$y_tap_bottom - 0.13}] [expr {$x_vss + 0.15}] [expr {$y_tap_bottom + 0.13}]
}

# Trim lines across both banks
foreach bit {0 1 2 3 4} {
    lassign [t_line $bit] t1 t2
    rect m2 $t_left $t1 $t_right $t2
}

# TAPS
set tap_x [expr {$x_dummy + $dummy_half}]
tap [expr {-$tap_x}] $tap_x $y_tap_top
tap [expr {-$x_edge}] $x_edge $y_tap_bottom
tap [expr {-$row2_end - 1.9}] [expr {$row2_end + 1.9}] $y_tap_row2
foreach sign {-1 1} {
    set xv [expr {$sign * ($x_dummy - 0.1)}]
    rect m2 [expr {$xv - 0.3}] [expr {$y_tap_bottom - 0.2}] [expr {$xv + 0.3}] [expr {$y_tap_top + 0.2}]
    rect via1 [expr {$xv - 0.15}] [expr {$y_tap_bottom - 0.13}] [expr {$xv + 0.15}] [expr {$y_tap_bottom + 0.13}]
    rect via1 [expr {$xv - 0.15}] [expr {$y_tap_top - 0.13}] [expr {$xv + 0.15}] [expr {$y_tap_top + 0.13}]
    set xv [expr {$sign * ($row2_end + 1.55)}]
    rect m2 [expr {$xv - 0.25}] [expr {$y_tap_top - 0.2}] [expr {$xv + 0.25}] [expr {$y_tap_row2 + 0.2}]
    rect via1 [expr {$xv - 0.15}] [expr {$y_tap_top - 0.13}] [expr {$xv + 0.15}] [expr {$y_tap_top + 0.13}]
    rect via1 [expr {$xv - 0.15}] [expr {$y_tap_row2 - 0.13}] [expr {$xv + 0.15}] [expr {$y_tap_row2 + 0.13}]
}

# BIAS WIRING
# Loads: bottom heads down to their drain tracks, top heads on the vdd bar.
# Each dummy is covered in metal1 from head to head and down to the row 2 tap.
set head_half [expr {$load_width / 2.0 - 0.02}]
for {set i 0} {$i < $load_count} {incr i} {
    set x [lindex $res(xrl$i) 0]
    set side [lindex $load_order $i]
    lassign [head xrl$i bottom] b1 b2
    lassign [head xrl$i top] t1 t2
    if {$side eq "dummy"} {
        rect m1 [expr {$x - $head_half}] [expr {$y_tap_row2 - 0.2}] [expr {$x + $head_half}] [expr {$t2 + 0.32}]
        continue
    }
    set track [set d${side}_track]
    via 1 [expr {$x - 2.5}] $b1 [expr {$x + 2.5}] $b2
    rect m2 [expr {$x - 2.56}] [lindex $track 0] [expr {$x + 2.56}] [expr {$b2 + 0.06}]
    track_via $track [expr {$x - 2.56}] [expr {$x + 2.56}]
    stack 1 3 [expr {$x - 2.5}] $t1 [expr {$x + 2.5}] $t2
}
lassign $res(xrl1) x_left
lassign [head xrl1 top] v1 v2
set vdd_end [expr {$load_edge + 1.8}]
rect m3 [expr {$x_left - 2.9}] [expr {$v1 - 0.06}] $vdd_end [expr {$v2 + 0.06}]

# iref bus across the top, fed up the middle of the load array
set bus_lo [expr {$y_rc + $rc_length / 2.0 + 2.5}]
set bus_hi [expr {$bus_lo + 1.0}]
rect m3 [expr {-$x_choke - 0.5}] $bus_lo [expr {$x_choke + 0.5}] $bus_hi
rect m2 [lindex $iref_column 0] [expr {$strap_lo + 0.02}] [lindex $iref_column 1] [expr {$y2 + 2.35}]
rect m2 -0.25 [expr {$y2 + 0.25}] 0.25 $bus_hi
via 2 -0.15 [expr {$bus_lo + 0.15}] 0.15 [expr {$bus_hi - 0.15}]
foreach name {xrbp xrbn xrsink} {
    set x [lindex $res($name) 0]
    lassign [head $name top] t1 t2
    rect m1 [expr {$x - 0.3}] $t1 [expr {$x + 0.3}] $bus_hi
    stack 1 3 [expr {$x - 0.24}] [expr {$bus_lo + 0.15}] [expr {$x + 0.24}] [expr {$bus_hi - 0.15}]
}
lassign $caps(xcbias) cx cy
lassign [mim_top xcbias] tx1 ty1 tx2 ty2
rect m4 [expr {$cx - 3.0}] [expr {$ty2 - 0.5}] [expr {$cx + 3.0}] $bus_hi
rect via3 [expr {$cx - 2.9}] [expr {$bus_lo + 0.12}] [expr {$cx + 2.9}] [expr {$bus_hi - 0.12}]

# Gate chokes: xrbp down to the inp trunk, xrbn on the inn stack
set x [lindex $res(xrbp) 0]
lassign [head xrbp bottom] b1 b2
rect m1 [expr {$x - 0.3}] [lindex $inp_trunk 0] [expr {$x + 0.3}] $b2
set x [lindex $res(xrbn) 0]
lassign [head xrbn bottom] b1 b2
rect m4 [expr {$x_inn - 0.96}] [lindex $inn_end 0] [expr {$x_inn + 0.96}] [expr {$b2 + 0.06}]
stack 1 4 [expr {$x - 0.24}] $b1 [expr {$x + 0.24}] $b2

# Sink choke into csink's top plate
set x [lindex $res(xrsink) 0]
lassign [head xrsink bottom] b1 b2
stack 1 4 [expr {$x - 0.24}] $b1 [expr {$x + 0.24}] $b2
lassign [mim_top xcsink] tx1 ty1 tx2 ty2
rect m4 [expr {$x - 0.3}] [expr {$b1 - 0.06}] [expr {$tx1 + 0.5}] [expr {$b2 + 0.06}]
set vsink_box [list [expr {$x + 0.4}] [expr {$b1 + 0.1}] [expr {$x + 1.0}] [expr {$b2 - 0.1}]]

# Mc: drain and gate on vcas, source to the row 2 tap
set xm [field xmc x]
set ym [field xmc y]
rect m1 [expr {$xm + 0.1}] [expr {$ym - 0.25}] [expr {$xm + 0.76}] [expr {$ym + 0.64}]
via 1 [expr {$xm + 0.35}] [expr {$ym - 0.15}] [expr {$xm + 0.7}] [expr {$ym + 0.2}]
rect m2 [expr {$xm + 0.29}] [expr {$ym - 0.21}] [expr {$x_vcas + 0.25}] [expr {$ym + 0.26}]
rect m1 [expr {$xm - 0.775}] [expr {$ym - 0.22}] [expr {$xm - 0.515}] [expr {$ym + 0.22}]
rect via1 [expr {$xm - 0.775}] [expr {$ym - 0.13}] [expr {$xm - 0.515}] [expr {$ym + 0.13}]
rect m2 [expr {$xm - 0.87}] [expr {$y_tap_row2 - 0.2}] [expr {$xm - 0.42}] [expr {$ym + 0.23}]
via 1 [expr {$xm - 0.8}] [expr {$y_tap_row2 - 0.13}] [expr {$xm - 0.5}] [expr {$y_tap_row2 + 0.13}]

# vcas: the cascode ring, Mc, ccas's top plate and xrc's bottom head
rect m2 [expr {$x_vcas - 0.31}] [expr {$y2 + $strap_lo + 0.02}] [expr {$x_vcas + 0.31}] [expr {$ym + 1.0}]
stack 2 4 [expr {$x_vcas - 0.25}] [expr {$ym + 0.4}] [expr {$x_vcas + 0.25}] [expr {$ym + 0.9}]
lassign [mim_top xccas] tx1 ty1 tx2 ty2
set y_vcas [expr {$ym + 0.34}]
rect m4 [expr {$x_vcas - 0.31}] $y_vcas [expr {$tx1 + 0.5}] [expr {$ym + 0.96}]
lassign [head xrc bottom] b1 b2
stack 1 4 [expr {$x_rc - 0.2}] $b1 [expr {$x_rc + 0.2}] $b2
rect m4 [expr {$x_rc - 0.26}] $y_vcas [expr {$x_rc + 0.26}] [expr {$b2 + 0.06}]
lassign [head xrc top] t1 t2
stack 1 4 [expr {$x_rc - 0.2}] $t1 [expr {$x_rc + 0.2}] $t2
set y_top_head [expr {$t2 + 0.06}]

# Decap bottom plates to the nearest tap strip
proc vss_tab {name x target} {
    lassign [mim_bottom $name] x1 y1 x2 y2
    rect m3 [expr {$x - 0.5}] [expr {$y1 - 1.5}] [expr {$x + 0.5}] $y1
    via 2 [expr {$x - 0.3}] [expr {$y1 - 1.3}] [expr {$x + 0.3}] [expr {$y1 - 0.7}]
    rect m2 [expr {$x - 0.3}] [expr {$target - 0.2}] [expr {$x + 0.3}] [expr {$y1 - 0.7}]
    via 1 [expr {$x - 0.15}] [expr {$target - 0.13}] [expr {$x + 0.15}] [expr {$target + 0.13}]
}
vss_tab xcbias [expr {1.0 - $bias_edge}] $y_tap_top
vss_tab xccas [expr {$ccas_left + $ccas_size + 0.86}] $y_tap_top
vss_tab xcsink [expr {$csink_left + 1.0}] $y_tap_row2

# POWER DOWN AND PRECHARGE
# The enable inverter, the header, the pull-downs and the precharge fill the
# space above the loads, the pfet row running on over csink. Each terminal
# leaves its device in metal2 for a band of metal3 tracks, upward from an
# nfet row and downward from the pfet row, and the supply side goes to the tap
# strip on the other side. Nets that meet in more than one band are joined by
# metal4 spines. The gates are reached by two metal4 risers from the trunks,
# clear of the cascodes' metal.
set pd_gap 0.5
set pd_pitch 0.8
set x_inp_riser -2.7
set x_inn_riser 2.7
set x_vdd_spine [expr {$vdd_end - 0.4}]
set x_vsink_exit -16.9
set x_pd_left -17.1

proc pd_outer {length fingers} {
    return [expr {$fingers * [pitch $length] / 2.0 + 0.9}]
}

# Devices side by side from x0 in direction dir. A device is
# {name device w l nf source gate drain gate_side}.
proc pd_pack {row x0 dir devices} {
    global pd_dev pd_row pd_gap
    set x $x0
    foreach spec $devices {
        lassign $spec name device w l nf source gate drain side
        set outer [pd_outer $l $nf]
        set xc [ongrid [expr {$x + $dir * $outer}]]
        set pd_dev($name) [list $row $device $w $l $nf $source $gate $drain $side $xc]
        lappend pd_row($row) $name
        set x [expr {$xc + $dir * ($outer + $pd_gap)}]
    }
}

# ROWS
# Gate bars face the axis on the n side. The comparator pair stands side by
# side in one orientation, beside the load that copies its bias side.
pd_pack n1 -1.3 -1 {
    {xmtie nfet_01v8_lvt 1 0.15 1 inn run inp -1}
    {xmdownp nfet_01v8 4 0.15 1 vss enb inp -1}
    {xmswitchp nfet_01v8_lvt 4 0.15 1 clampp run inp -1}
    {xmclampp nfet_01v8 5 0.15 8 vss clampp clampp -1}
}
pd_pack n1 1.3 1 {
    {xmsample nfet_01v8 1 0.15 1 inp run sensed 1}
    {xmdownn nfet_01v8 4 0.15 1 vss enb inn 1}
    {xmswitchn nfet_01v8_lvt 4 0.15 1 clampn run inn 1}
    {xmclampn nfet_01v8 5 0.15 8 vss clampn clampn 1}
    {xmcopy nfet_01v8 5 0.15 2 vss iref copy -1}
    {xmgate nfet_01v8 1 0.15 1 copy run pbias -1}
    {xmload nfet_01v8 8 1 1 vss iref trip -1}
    {xmbiasin nfet_01v8 8 1 1 foot iref sense -1}
    {xmgatein nfet_01v8 8.2 1 1 foot sensed decision -1}
    {xmfoot nfet_01v8 1 0.15 1 vss run foot -1}
}
pd_pack n2 -1.3 -1 {
    {xmrunn2 nfet_01v8 0.42 0.15 1 vss enb run -1}
    {xmreset nfet_01v8 0.42 0.15 1 vss enb done -1}
    {xmen nfet_01v8 0.5 0.15 1 vss en enb -1}
    {xmdi nfet_01v8 1 0.15 1 vss enb iref -1}
    {xmds nfet_01v8 1 0.15 1 vss enb vsink -1}
}
pd_pack n2 1.3 1 {
    {xmrunn1 nfet_01v8 0.42 0.15 1 vss done run -1}
    {xmrunbn nfet_01v8 0.42 0.15 1 vss run runb -1}
    {xmpark nfet_01v8 0.42 0.15 1 iref runb sensed -1}
    {xmpreset nfet_01v8 0.42 0.15 1 vss runb trip -1}
    {xmset nfet_01v8 1 0.15 1 vss trip doneb -1}
    {xmflipn nfet_01v8 0.42 0.15 1 vss done doneb -1}
    {xmkeepn nfet_01v8 0.42 0.15 1 vss doneb done -1}
    {xmdc nfet_01v8 1 0.15 1 vss enb vcas -1}
}
pd_pack p1 -1.3 -1 {
    {xmsourcep pfet_01v8 4 0.5 10 vdd pbias clampp -1}
    {xmrelease pfet_01v8 0.42 0.15 1 vdd run pbias -1}
    {xmdiode pfet_01v8 2 0.5 1 vdd pbias pbias -1}
    {xmsense pfet_01v8 2 0.5 1 vdd sense sense -1}
    {xmmirror pfet_01v8 2 0.5 1 vdd sense decision -1}
    {xmrelax pfet_01v8 0.42 0.15 1 vdd run decision -1}
    {xmstage pfet_01v8 2 0.5 1 vdd decision trip -1}
    {xmkeepp pfet_01v8 0.42 1 1 vdd doneb done -1}
    {xmflipp pfet_01v8 0.42 1 1 vdd done doneb -1}
    {xmrunp2 pfet_01v8 1 0.15 1 middle done run -1}
    {xmrunp1 pfet_01v8 1 0.15 1 vdd enb middle -1}
}
pd_pack p1 1.3 1 {
    {xmsourcen pfet_01v8 4 0.5 10 vdd pbias clampn 1}
    {xmrunbp pfet_01v8 0.42 0.15 1 vdd run runb -1}
    {xmei pfet_01v8 1 0.15 1 vdd en enb -1}
    {xmhc pfet_01v8 4 0.15 1 vdd enb top -1}
}

# Band, supply and the side the band lies on, by row
array set pd_band {n1 1 n2 2 p1 3}
array set pd_supply {n1 vss n2 vss p1 vdd}
array set pd_dir {n1 1 n2 1 p1 -1}

# EXITS
# Terminals that go to the band, as {net x}
proc pd_exits {name} {
    global pd_dev pd_supply
    lassign $pd_dev($name) row device w l nf source gate drain side xc
    set half [expr {$nf * [pitch $l] / 2.0}]
    set exits [list [list $gate [expr {$xc + $side * ($half + 0.6)}]]]
    if {$nf == 1} {
        set p [pitch $l]
        lappend exits [list $drain [expr {$xc - $side * $p / 2.0}]]
        if {$source ne $pd_supply($row)} {
            lappend exits [list $source [expr {$xc + $side * $p / 2.0}]]
        }
    } else {
        lappend exits [list $drain $xc]
    }
    return $exits
}

# Nets reached from outside the bands, and the x each track must reach
array set pd_reach [list inp $x_inp_riser inn $x_inn_riser iref 0 vcas $x_rc top $x_rc \
    vsink $x_vsink_exit]

foreach row {n1 n2 p1} {
    foreach name $pd_row($row) {
        foreach exit [pd_exits $name] {
            lassign $exit net x
            lappend pd_x($pd_band($row),$net) $x
            lappend pd_all($net) $x
            set pd_in($net,$pd_band($row)) 1
        }
    }
}

# SPINES
# A net in two or more bands, or en, which goes on to its pin, gets a spine
# at the free slot nearest the mean of its terminals.
set slots {}
for {set x -15.6} {$x < 39.3} {set x [expr {$x + $pd_pitch}]} {
    set x [ongrid $x]
    if {abs($x - $x_inp_riser) < 0.8 || abs($x - $x_inn_riser) < 0.8 ||
        abs($x - $x_vdd_spine) < 0.8} {
        continue
    }
    lappend slots $x
}
foreach net [lsort [array names pd_all]] {
    set bands [llength [array names pd_in $net,*]]
    if {[info exists pd_reach($net)] || ($bands < 2 && $net ne "en")} {
        continue
    }
    set mean [expr {[tcl::mathop::+ {*}$pd_all($net)] / [llength $pd_all($net)]}]
    set best {}
    foreach slot $slots {
        if {$best eq {} || abs($slot - $mean) < abs($best - $mean)} {
            set best $slot
        }
    }
    set spine($net) $best
    set slots [lsearch -all -inline -not -exact $slots $best]
}

# TRACKS
# Left-edge packing: a track takes the next net that starts clear of the
# last one on it.
foreach band {1 2 3} {
    set spans {}
    foreach key [array names pd_x $band,*] {
        set net [lindex [split $key ,] 1]
        set xs $pd_x($key)
        if {[info exists spine($net)]} {lappend xs $spine($net)}
        if {[info exists pd_reach($net)]} {lappend xs $pd_reach($net)}
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $pd_pitch > $x1} {
            incr index
        }
        if {$index == [llength $ends]} {lappend ends $x2} else {lset ends $index $x2}
        set pd_track($band,$net) [list $index $x1 $x2]
    }
    set pd_tracks($band) [llength $ends]
}

# HEIGHTS
proc pd_height {row} {
    global pd_row pd_dev
    set height 0
    foreach name $pd_row($row) {
        set height [expr {max($height, [lindex $pd_dev($name) 2])}]
    }
    return $height
}
set y_t0 27.0
set pd_base(n1) [expr {$y_t0 + 1.0}]
set pd_first(1) [expr {$pd_base(n1) + [pd_height n1] + 1.0}]
set y_t1 [expr {$pd_first(1) + ($pd_tracks(1) - 1) * $pd_pitch + 0.75}]
set pd_base(n2) [expr {$y_t1 + 1.0}]
set pd_first(2) [expr {$pd_base(n2) + [pd_height n2] + 1.0}]
# The pfet band runs over csink and keeps clear of its plate (capm.11)
lassign $caps(xcsink) cx cy size
set pd_first(3) [expr {max($pd_first(2) + $pd_tracks(2) * $pd_pitch, $cy + $size / 2.0 + 1.6)}]
set pd_base(p1) [expr {$pd_first(3) + ($pd_tracks(3) - 1) * $pd_pitch + 1.0}]
set y_ntap [expr {$pd_base(p1) + [pd_height p1] + 1.06}]
array set pd_tap [list n1 $y_t0 n2 $y_t1 p1 $y_ntap]

proc track_y {band net} {
    global pd_first pd_pitch pd_track
    return [expr {$pd_first($band) + [lindex $pd_track($band,$net) 0] * $pd_pitch}]
}

# DEVICES
foreach row {n1 n2 p1} {
    set band $pd_band($row)
    set yt $pd_tap($row)
    foreach name $pd_row($row) {
        lassign $pd_dev($name) row device w l nf source gate drain side xc
        set yc [ongrid [expr {$pd_base($row) + $w / 2.0}]]
        place $name sky130_fd_pr__$device $xc $yc w $w l $l nf $nf guard 0
        set dev($name) [dict create x $xc y $yc w $w l $l nf $nf p [pitch $l]]
        ring $name 0.6
        set half [half $name]

        # Gate through a via on its bar
        set xg [expr {$xc + $side * ($half + 0.6)}]
        via 1 [expr {$xg - 0.13}] [expr {$yc - 0.13}] [expr {$xg + 0.13}] [expr {$yc + 0.13}]
        set ends [list [list $gate $xg 0.13 $yc]]

        if {$nf == 1} {
            foreach net [list $source $drain] i [expr {$side < 0 ? {0 1} : {1 0}}] {
                set xs [stripe $name $i]
                rect m1 [expr {$xs - 0.13}] [expr {$yc - 0.22}] [expr {$xs + 0.13}] [expr {$yc + 0.22}]
                rect via1 [expr {$xs - 0.13}] [expr {$yc - 0.13}] [expr {$xs + 0.13}] [expr {$yc + 0.13}]
                rect m2 [expr {$xs - 0.13}] [expr {$yc - 0.22}] [expr {$xs + 0.13}] [expr {$yc + 0.22}]
                if {$net eq $pd_supply($row)} {
                    rect m2 [expr {$xs - 0.13}] [expr {min($yc, $yt) - 0.2}] \
                        [expr {$xs + 0.13}] [expr {max($yc, $yt) + 0.2}]
                    rect via1 [expr {$xs - 0.13}] [expr {$yt - 0.13}] [expr {$xs + 0.13}] [expr {$yt + 0.13}]
                } else {
                    lappend ends [list $net $xs 0.13 $yc]
                }
            }
        } else {
            # Source plate on the supply side, drain plate on the band side
            set dir $pd_dir($row)
            set inner [expr {$yc - $dir * 0.35}]
            set outer [expr {$yc - $dir * ($w / 2.0 - 0.2)}]
            tie $name 0 [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
            rect m2 [expr {$xc - $half - 0.13}] [expr {min($inner, $yt) - 0.2}] \
                [expr {$xc + $half + 0.13}] [expr {max($inner, $yt) + 0.2}]
            rect via1 [expr {$xc - $half}] [expr {$yt - 0.13}] [expr {$xc + $half}] [expr {$yt + 0.13}]
            set inner [expr {$yc + $dir * 0.35}]
            set outer [expr {$yc + $dir * ($w / 2.0 - 0.2)}]
            tie $name 1 [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
            rect m2 [expr {$xc - $half - 0.13}] [expr {min($inner, $outer) - 0.05}] \
                [expr {$xc + $half + 0.13}] [expr {max($inner, $outer) + 0.05}]
            lappend ends [list $drain $xc 0.21 $inner]
        }

        # Metal2 from each terminal to its track
        foreach end $ends {
            lassign $end net x width y
            set ty [track_y $band $net]
            rect m2 [expr {$x - $width}] [expr {min($y, $ty)}] [expr {$x + $width}] [expr {max($y, $ty)}]
            via 2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        }
    }
}

# Tracks, and spines with a via at each of their tracks
foreach key [array names pd_track] {
    lassign [split $key ,] band net
    lassign $pd_track($key) index x1 x2
    set ty [track_y $band $net]
    rect m3 [expr {$x1 - 0.21}] [expr {$ty - 0.21}] [expr {$x2 + 0.21}] [expr {$ty + 0.21}]
    lappend pd_ys($net) $ty
}
proc spine_via {x y} {
    via 3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
foreach net [array names spine] {
    set x $spine($net)
    set ys $pd_ys($net)
    if {$net eq "en"} {lappend ys [expr {$bus_hi - 0.22}]}
    rect m4 [expr {$x - 0.21}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$x + 0.21}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
    foreach y $pd_ys($net) {spine_via $x $y}
}

# TAPS AND WELL
set pd_right [expr {$x_vdd_spine + 0.5}]
foreach row {n1 n2} {
    set x2 -1e9
    foreach name $pd_row($row) {
        set x2 [expr {max($x2, [field $name x] + [half $name] + 0.9)}]
    }
    tap [expr {$x_pd_left + 0.06}] $x2 $pd_tap($row)
}
rect m1 $x_pd_left [expr {$y_t0 - 0.2}] [expr {$x_pd_left + 0.4}] [expr {$y_t1 + 0.2}]
foreach i [list 0 [expr {$load_count - 1}]] {
    set x [lindex $res(xrl$i) 0]
    lassign [head xrl$i top] t1 t2
    rect m1 [expr {$x - $head_half}] $t2 [expr {$x + $head_half}] $y_t0
}
set p1_left 1e9
foreach name $pd_row(p1) {
    set p1_left [expr {min($p1_left, [field $name x] - [half $name] - 0.9)}]
}
tap $p1_left $pd_right $y_ntap nsd nsc
rect nwell [expr {$p1_left - 0.5}] [expr {$pd_base(p1) - 0.9}] [expr {$pd_right + 0.5}] [expr {$y_ntap + 0.5}]

# vdd spine from the vdd bar to the nwell tap
spine_via $x_vdd_spine [expr {($v1 + $v2) / 2.0}]
rect m4 [expr {$x_vdd_spine - 0.21}] [expr {$v1 - 0.06}] [expr {$x_vdd_spine + 0.21}] $y_ntap
stack 1 4 [expr {$x_vdd_spine - 0.2}] [expr {$y_ntap - 0.2}] [expr {$x_vdd_spine + 0.2}] [expr {$y_ntap + 0.2}]

# OUTSIDE NETS
# Gate risers from the trunks
foreach net {inp inn} x [list $x_inp_riser $x_inn_riser] trunk [list $inp_trunk $inn_trunk] {
    lassign $trunk y1 y2
    stack 1 4 [expr {$x - 0.2}] [expr {$y1 + 0.04}] [expr {$x + 0.2}] [expr {$y2 - 0.04}]
    set ty [track_y 1 $net]
    rect m4 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] [expr {$ty + 0.22}]
    spine_via $x $ty
}

# iref onto the column up the axis
foreach band {1 2 3} {
    if {[info exists pd_track($band,iref)]} {
        set ty [track_y $band iref]
        via 2 -0.15 [expr {$ty - 0.15}] 0.15 [expr {$ty + 0.15}]
    }
}

# vcas and the header's drain on the heads of xrc
set ty [track_y 2 vcas]
rect m4 [expr {$x_rc - 0.21}] $y_vcas [expr {$x_rc + 0.21}] [expr {$ty + 0.22}]
spine_via $x_rc $ty
set ty [track_y 3 top]
rect m4 [expr {$x_rc - 0.21}] [expr {$ty - 0.22}] [expr {$x_rc + 0.21}] $y_top_head
spine_via $x_rc $ty

# vsink over the top of csink and down onto its top plate
set ty [track_y 2 vsink]
spine_via $x_vsink_exit $ty
lassign [mim_top xcsink] tx1 ty1 tx2 ty2
set y_over [expr {[lindex [mim_bottom xcsink] 3] + 0.9}]
set x_drop [expr {$tx2 - 1.5}]
rect m4 [expr {$x_vsink_exit - 0.21}] [expr {min($ty, $y_over) - 0.22}] \
    [expr {$x_vsink_exit + 0.21}] [expr {max($ty, $y_over) + 0.22}]
rect m4 [expr {$x_drop - 0.21}] [expr {$y_over - 0.22}] [expr {$x_vsink_exit + 0.21}] [expr {$y_over + 0.22}]
rect m4 [expr {$x_drop - 0.21}] [expr {$ty2 - 0.5}] [expr {$x_drop + 0.21}] [expr {$y_over + 0.22}]

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
}
proc pin_on {name layer x track} {
    pin $name $layer [expr {$x - 0.5}] [expr {[lindex $track 0] + 0.2}] \
        [expr {$x + 0.5}] [expr {[lindex $track 1] - 0.2}]
}
pin_on inp m1 $x_pa $inp_trunk
pin_on inn m1 $x_nb $inn_trunk
pin_on srcp m3 $x_pa $srcp_track
pin_on srcn m3 $x_nb $srcn_track
pin_on dp m3 $x_pa $dp_track
pin_on dn m3 $x_nb $dn_track
pin vsink m4 {*}$vsink_box
pin vcas m2 [expr {$x_vcas - 0.2}] [expr {$y_tap_row2 + 1.0}] [expr {$x_vcas + 0.2}] [expr {$y_tap_row2 + 1.6}]
foreach bit {4 3 2 1 0} {
    pin_on t$bit m2 0 [t_line $bit]
}
pin_on iref m3 -20.0 [list $bus_lo $bus_hi]
pin_on vdd m3 0 [list [expr {$v1 - 0.06}] [expr {$v2 + 0.06}]]
pin_on vss m1 0 [list [expr {$y_tap_bottom - 0.2}] [expr {$y_tap_bottom + 0.2}]]
pin en m4 [expr {$spine(en) - 0.21}] $bus_lo [expr {$spine(en) + 0.21}] $bus_hi
tag x m2 -0.5 [expr {$y_tap_top - 0.3}] 0.5 [expr {$y_tap_top + 0.3}]
foreach name {dsp dsn} x [list $x_pa $x_na] track [list $dsp_track $dsn_track] {
    tag $name m3 [expr {$x - 0.5}] [expr {[lindex $track 0] + 0.2}] \
        [expr {$x + 0.5}] [expr {[lindex $track 1] - 0.2}]
}


# OUTPUT
select top cell
cd $outdir
writeall force
gds write lna_core.gds
quit -noprompt
