# DEVICE TABLE
# W and nf are the schematic's totals. A device of several units is split into
# equal units of nf / units fingers, so drivers are eight 2-finger units and
# loads eighteen 4-finger units a side, with the same total W, L and nf.
# name      type W     L    nf  units
set devices {
    drvp     nfet 64    0.5  16  8
    drvn     nfet 64    0.5  16  8
    detp     nfet 4     0.5  1   1
    detn     nfet 4     0.5  1   1
    y2diode  nfet 4     4    1   1
    dny2     nfet 1     0.15 1   1
    invn     nfet 0.5   0.15 1   1
    loadp    pfet 360   0.5  72  18
    loadn    pfet 360   0.5  72  18
    cm2diode pfet 40    1    8   1
    y2src    pfet 24.8  1    6   1
    upcm2    pfet 1     0.15 1   1
    invp     pfet 1     0.15 1   1
}
foreach {name type width length fingers units} $devices {
    dict set device $name [dict create type $type w [expr {double($width) / $fingers}] \
        l $length nf [expr {$fingers / $units}] units $units]
}

# Dummies copy a driver unit and a load unit, with every terminal on the rail.
dict set device dumn [dict get $device drvp]
dict set device dump [dict get $device loadp]

# RZ and the Miller units
set rz_length 2.75
set cc_side 15.66
set cc_rows 6                ;# two columns of six units a side
set cc_inner 10.0            ;# inner column centre from the axis
set cc_pitch_x 18.0
set cc_pitch_y 16.8

# NETS OF EACH DEVICE
# drain gate
set nets {
    drvp {outp o1p}  drvn {outn o1n}  detp {cm2 o1p}  detn {cm2 o1n}
    y2diode {y2 y2}  dny2 {y2 enb}    invn {enb en}
    loadp {outp x1}  loadn {outn x1}
    cm2diode {cm2 cm2}  y2src {y2 cm2}  upcm2 {cm2 en}  invp {enb en}
}

# GRID AND PAINT HELPERS
proc q {x} { expr {int(round($x * 200.0))} }

proc paint_rect {layer x0 y0 x1 y1} {
    box values [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] \
        [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y w h} {
    paint_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via {level x y} {
    switch $level {
        1 { pad metal1 $x $y 0.32 0.32; pad metal2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26 }
        2 { pad metal2 $x $y 0.28 0.45; pad metal3 $x $y 0.45 0.45; pad via2 $x $y 0.28 0.28 }
        3 { pad metal3 $x $y 0.5 0.5;   pad metal4 $x $y 0.5 0.5;   pad via3 $x $y 0.32 0.32 }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc port_label {name layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# UNIT PLACEMENT
# Every unit has its gates contacted on top only, so the source strips can run
# down to the rail and the drains up to the straps.
proc place_unit {name key x y} {
    global device
    set d [dict get $device $key]
    box values [q $x] [q $y] [q $x] [q $y]
    magic::gencell sky130::sky130_fd_pr__[dict get $d type]_01v8 $name \
        w [dict get $d w] l [dict get $d l] nf [dict get $d nf] guard 0 topc 1 botc 0
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    select clear
    set pitch [expr {[dict get $d l] + 0.29}]
    set nf [dict get $d nf]
    set cx [expr {($bx0 + $bx1) / 400.0}]
    set pfet [expr {[dict get $d type] eq "pfet"}]
    set body0 [expr {$by0 / 200.0 + ($pfet ? 0.31 : 0.13)}]
    set body1 [expr {$body0 + [dict get $d w]}]
    set gate0 [expr {$body1 + ($pfet ? 0.205 : 0.16)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set half [expr {max([dict get $d l] - 0.04, 0.29) / 2.0}]
    set gx0 [expr {$cx - ($nf - 1) / 2.0 * $pitch - $half}]
    set gx1 [expr {$cx + ($nf - 1) / 2.0 * $pitch + $half}]
    dict create key $key x1 [expr {$bx1 / 200.0}] body0 $body0 body1 $body1 \
        gate0 $gate0 gate1 [expr {$gate0 + 0.23}] strips $strips gx0 $gx0 gx1 $gx1
}

# Sources run down to the rail on metal1. Drains and the gate bar rise on
# metal2 to their straps on metal3. The gate leaves at a source strip, where no
# drain stub runs.
proc wire_unit {unit rail_top straps drain_net gate_net} {
    set strips [dict get $unit strips]
    set nf [expr {[llength $strips] - 1}]
    set body0 [dict get $unit body0]
    set body1 [dict get $unit body1]
    set gate0 [dict get $unit gate0]
    set gate1 [dict get $unit gate1]
    set gate_x [lindex $strips [expr {2 * ($nf / 4)}]]
    paint_rect metal1 [expr {min([dict get $unit gx0], $gate_x - 0.16)}] $gate0 \
        [expr {max([dict get $unit gx1], $gate_x + 0.16)}] $gate1
    for {set k 0} {$k <= $nf} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2 == 0 || $drain_net eq ""} {
            paint_rect metal1 [expr {$x - 0.115}] $rail_top [expr {$x + 0.115}] $body0
        } else {
            set y [expr {($body0 + $body1) / 2.0}]
            via 1 $x $y
            set top [dict get $straps $drain_net]
            paint_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
            via 2 $x $top
        }
    }
    if {$gate_net eq ""} {
        paint_rect metal1 [expr {$gate_x - 0.115}] $body1 [expr {$gate_x + 0.115}] $gate1
        return
    }
    set y [expr {$gate1 + 0.02}]
    via 1 $gate_x $y
    set top [dict get $straps $gate_net]
    paint_rect metal2 [expr {$gate_x - 0.1}] $y [expr {$gate_x + 0.1}] $top
    via 2 $gate_x $top
}

# ROWS
# A row is a tap rail, the units in the order given, and one metal3 strap per
# net above the gates. Returns the straps, the top of the strap band and the
# top of the gates.
set unit_gap 0.4
set strap_pitch 0.9
proc row_width {order} {
    global device unit_gap
    set width 0
    foreach key $order {
        set d [dict get $device $key]
        set edge [expr {[dict get $d type] eq "pfet" ? 0.325 : 0.145}]
        set width [expr {$width + [dict get $d nf] * ([dict get $d l] + 0.29) + 2 * $edge + $unit_gap}]
    }
    expr {$width - $unit_gap}
}

proc draw_row {tag order x y strap_nets tap} {
    global device nets unit_gap strap_pitch left right
    set rail_top [expr {$y + 0.5}]
    set units {}
    set cursor $x
    set index 0
    foreach key $order {
        set d [dict get $device $key]
        set margin [expr {[dict get $d type] eq "pfet" ? 0.31 : 0.13}]
        set unit [place_unit ${tag}_$index $key $cursor [expr {$rail_top + 0.5 - $margin}]]
        lappend units $unit
        set cursor [expr {[dict get $unit x1] + $unit_gap}]
        incr index
    }
    set gate_top 0
    foreach unit $units { set gate_top [expr {max($gate_top, [dict get $unit gate1])}] }
    set straps {}
    set strap_y [expr {$gate_top + 0.8}]
    foreach net $strap_nets {
        dict set straps $net $strap_y
        paint_rect metal3 $left [expr {$strap_y - 0.25}] $right [expr {$strap_y + 0.25}]
        set strap_y [expr {$strap_y + $strap_pitch}]
    }
    foreach unit $units {
        set key [dict get $unit key]
        if {[dict exists $nets $key]} {
            lassign [dict get $nets $key] drain_net gate_net
        } else {
            lassign {"" ""} drain_net gate_net
        }
        wire_unit $unit $rail_top $straps $drain_net $gate_net
    }
    tap_rail $tap $left $y $right
    list $straps [expr {$strap_y - $strap_pitch + 0.25}] $gate_top
}

# Tap strips, 0.5 um wide, run either way. The contacts stop 0.4 um short of
# the ends, which keeps them out of the corners of the ring.
proc tap_strip {tap x0 y0 x1 y1} {
    set diff [expr {$tap eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$tap eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    if {$x1 - $x0 > $y1 - $y0} {
        lassign [list 0.4 0.165 0.3 0.085] inset_x inset_y li_x li_y
    } else {
        lassign [list 0.165 0.4 0.085 0.3] inset_x inset_y li_x li_y
    }
    paint_rect $diff $x0 $y0 $x1 $y1
    foreach layer [list $cont mcon] {
        paint_rect $layer [expr {$x0 + $inset_x}] [expr {$y0 + $inset_y}] [expr {$x1 - $inset_x}] [expr {$y1 - $inset_y}]
    }
    paint_rect locali [expr {$x0 + $li_x}] [expr {$y0 + $li_y}] [expr {$x1 - $li_x}] [expr {$y1 - $li_y}]
    paint_rect metal1 $x0 $y0 $x1 $y1
}

proc tap_rail {tap x0 y x1} { tap_strip $tap $x0 $y $x1 [expr {$y + 0.5}] }

proc alternate {first second count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out [expr {$i % 2 ? $second : $first}] }
    return $out
}

proc abba {first second count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out [expr {$i % 4 == 0 || $i % 4 == 3 ? $first : $second}] }
    return $out
}

proc unit_count {key} { global device; dict get $device $key units }

# FLOORPLAN
# The two sides mirror about x = 0. Lanes are vertical metal4 wires that join
# the straps of every row: the p-side lanes on the left, the n-side ones on the
# right, and the shared nets just inside the n-side pair.
units internal
snap internal
load wrac_out

# Drivers in ABBA order between the detector fingers, loads in two rows that
# start on opposite sides
set order_n [concat dumn detp [abba drvp drvn [expr {2 * [unit_count drvp]}]] detn dumn]
set extras_n {y2diode dny2 invn}
set order_p1 [concat dump [alternate loadp loadn [unit_count loadp]] dump]
set order_p2 [concat dump [alternate loadn loadp [unit_count loadp]] dump]
set order_aux {cm2diode y2src upcm2 invp}

set matched_n [row_width $order_n]
set half [expr {max([row_width $order_p1], [row_width $order_aux], \
    $matched_n + 2 * ([row_width $extras_n] + $unit_gap)) / 2.0}]
set shared_nets {vdd x1 cm2 y2 en enb}
set lane_x [dict create]
set index 0
foreach net $shared_nets {
    dict set lane_x $net [expr {$half + 1.0 + 1.2 * $index}]
    incr index
}
set o1_x [expr {$half + 1.0 + 1.2 * [llength $shared_nets] + 0.6}]
set out_x [expr {$o1_x + 1.5}]
dict set lane_x o1p [expr {-$o1_x}]
dict set lane_x o1n $o1_x
dict set lane_x outp [expr {-$out_x}]
dict set lane_x outn $out_x
set right [expr {$out_x + 1.0}]
set left [expr {-$right}]

# NMOS ROW
# Each side's strap has its own o1 strap and a static enable strap beside it.
lassign [draw_row n [concat $order_n $extras_n] [expr {-$matched_n / 2.0}] 0 \
    {outp o1p en y2 cm2 enb o1n outn} p] straps_n top gate_top

# PMOS ROWS
# Strap orders mirror between the two load rows, so each output strap sees the
# same neighbours.
set nwell_bottom [expr {$top + 1.5}]
set y [expr {$nwell_bottom + 0.5}]
set vdd_rails {}
set pmos_straps {}
foreach {tag order strap_nets} [list p1 $order_p1 {outp x1 outn} p2 $order_p2 {outn x1 outp} \
        aux $order_aux {cm2 y2 en enb}] {
    set x [expr {-[row_width $order] / 2.0}]
    lassign [draw_row $tag $order $x $y $strap_nets n] straps top gate_top
    lappend vdd_rails [expr {$y + 0.25}]
    lappend pmos_straps $straps
    set y [expr {$top + 1.5}]
}
paint_rect nwell [expr {$left - 0.4}] $nwell_bottom [expr {$right + 0.4}] [expr {$gate_top + 0.5}]

# LANES
# Each lane runs from its lowest to its highest strap, with a via3 on every
# strap of its net. The vdd lane drops onto the tap rails instead.
set reach [dict create]
foreach straps [concat [list $straps_n] $pmos_straps] {
    dict for {net strap_y} $straps {
        if {![dict exists $lane_x $net]} continue
        via 3 [dict get $lane_x $net] $strap_y
        dict lappend reach $net $strap_y
    }
}
foreach rail_y $vdd_rails {
    stack [dict get $lane_x vdd] $rail_y 1 4
    dict lappend reach vdd $rail_y
}
set rz_y [expr {$top + 3.0 + 3.455}]
set cc_y0 [expr {$rz_y + 3.455 + 4.0}]
dict lappend reach o1p [expr {$rz_y - 2.37}]
dict lappend reach o1n [expr {$rz_y - 2.37}]
dict lappend reach outp [expr {$cc_y0 + 8.0}]
dict lappend reach outn [expr {$cc_y0 + 8.0}]
dict for {net ys} $reach {
    set x [dict get $lane_x $net]
    paint_rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# RZ AND MILLER CAPACITORS
# The met3 plate of every unit is on the output, so each side's plates merge
# into one met3 sheet. Top plates join through a metal4 strap down each column
# and a bus below the array that meets RZ.
foreach {side sign} {p -1 n 1} {
    set rz_x [expr {$sign * $o1_x}]
    box values [q [expr {$rz_x - 1.425}]] [q [expr {$rz_y - 3.455}]] \
        [q [expr {$rz_x - 1.425}]] [q [expr {$rz_y - 3.455}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 rz$side l $rz_length guard 0
    stack $rz_x [expr {$rz_y - 2.37}] 1 4
    stack $rz_x [expr {$rz_y + 2.37}] 1 4
    set bus_y [expr {$cc_y0 - 1.5}]
    paint_rect metal4 [expr {$rz_x - 0.3}] [expr {$rz_y + 2.12}] [expr {$rz_x + 0.3}] $bus_y
    set columns {}
    foreach center [list $cc_inner [expr {$cc_inner + $cc_pitch_x}]] {
        set x0 [expr {$sign * $center - 8.03}]
        lappend columns $x0
        for {set row 0} {$row < $cc_rows} {incr row} {
            set y0 [expr {$cc_y0 + $row * $cc_pitch_y}]
            box values [q $x0] [q $y0] [q $x0] [q $y0]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc${side}_[llength $columns]_$row \
                w $cc_side l $cc_side
        }
        paint_rect metal4 [expr {$x0 + 0.4}] [expr {$bus_y - 0.5}] [expr {$x0 + 2.4}] \
            [expr {$y0 + 15.66}]
    }
    set plate_x0 [tcl::mathfunc::min {*}$columns]
    set plate_x1 [expr {[tcl::mathfunc::max {*}$columns] + 17.52}]
    set plate_y1 [expr {$cc_y0 + ($cc_rows - 1) * $cc_pitch_y + 16.06}]
    paint_rect metal3 $plate_x0 $cc_y0 $plate_x1 $plate_y1
    set bus_x [expr {$side eq "p" ? $plate_x1 - 17.52 + 2.4 : $plate_x0 + 0.4}]
    paint_rect metal4 $rz_x [expr {$bus_y - 0.5}] $bus_x [expr {$bus_y + 0.5}]
    set out_lane [dict get $lane_x out$side]
    set edge [expr {$side eq "p" ? $plate_x0 + 1.0 : $plate_x1 - 1.0}]
    paint_rect metal3 [expr {$out_lane - 0.25 * $sign}] [expr {$cc_y0 + 7.5}] $edge [expr {$cc_y0 + 8.5}]
    via 3 $out_lane [expr {$cc_y0 + 8.0}]
}

# SUBSTRATE RING
# The NMOS rail runs out to the ring, so vss is the one net that taps the
# substrate.
set ring_x [expr {$right + 1.5}]
set ring_top [expr {$plate_y1 + 1.5}]
tap_strip p [expr {-$ring_x - 0.5}] -1.5 [expr {-$ring_x}] [expr {$ring_top + 0.5}]
tap_strip p $ring_x -1.5 [expr {$ring_x + 0.5}] [expr {$ring_top + 0.5}]
tap_strip p [expr {-$ring_x}] -1.5 $ring_x -1.0
tap_strip p [expr {-$ring_x}] $ring_top $ring_x [expr {$ring_top + 0.5}]
paint_rect metal1 [expr {-$ring_x}] 0 [expr {$ring_x}] 0.5

# PORTS
foreach net {vdd en x1 y2 o1p o1n outp outn} {
    set x [dict get $lane_x $net]
    set y0 [tcl::mathfunc::min {*}[dict get $reach $net]]
    port_label $net metal4 [expr {$x - 0.3}] [expr {$y0 - 0.25}] [expr {$x + 0.3}] [expr {$y0 + 0.35}]
}
port_label vss metal1 $left 0 [expr {$left + 1.0}] 0.5
port_label nb metal4 [expr {$right - 0.3}] -0.8 [expr {$right + 0.3}] -0.2

# SAVE AND CHECK
writeall force
select top cell
box values {*}[select bbox]
drc check
drc catchup
set errors [drc listall why]
puts "DRC: [expr {[llength $errors] / 2}] rule groups"
foreach {why boxes} $errors { puts "  $why: [llength $boxes]" }
quit -noprompt
