# DEVICE SIZES
# name, model, total width, length, fingers, fingers per drawn unit, drain, gate, source
set devices {
    inp      pfet_01v8      120  0.25 24  2  zp   inp  vdd
    inn      pfet_01v8      120  0.25 24  2  zn   inn  vdd
    zp       nfet_01v8      12.6 1.5  2   1  zp   zp   vss
    zn       nfet_01v8      12.6 1.5  2   1  zn   zn   vss
    pullp    nfet_01v8      12.6 1.5  2   1  o1p  zp   vss
    pulln    nfet_01v8      12.6 1.5  2   1  o1n  zn   vss
    cmp      nfet_01v8      3.15 1.5  1   1  cm1  zp   vss
    cmn      nfet_01v8      3.15 1.5  1   1  cm1  zn   vss
    x1p      nfet_01v8      2.55 1.5  1   1  x1   zp   vss
    x1n      nfet_01v8      2.55 1.5  1   1  x1   zn   vss
    y2p      nfet_01v8      8    4    2   1  o1p  y2   vss
    y2n      nfet_01v8      8    4    2   1  o1n  y2   vss
    cmdiode  pfet_01v8_lvt  27   2    6   2  cm1  cm1  vdd
    pushp    pfet_01v8_lvt  51   2    6   2  o1p  cm1  vdd
    pushn    pfet_01v8_lvt  51   2    6   2  o1n  cm1  vdd
    pbp      pfet_01v8      20   1    4   2  o1p  pb   vdd
    pbn      pfet_01v8      20   1    4   2  o1n  pb   vdd
    x1diode  pfet_01v8      90   0.5  18  1  x1   x1   vdd
    invp     pfet_01v8      1    0.15 1   1  enb  en   vdd
    invn     nfet_01v8      0.5  0.15 1   1  enb  en   vss
    upinp    pfet_01v8      0.42 0.5  1   1  inp  en   vdd
    upinn    pfet_01v8      0.42 0.5  1   1  inn  en   vdd
    upcm1    pfet_01v8      1    0.15 1   1  cm1  en   vdd
    upx1     pfet_01v8      1    0.15 1   1  x1   en   vdd
    dno1p    nfet_01v8      1    0.15 1   1  o1p  enb  vss
    dno1n    nfet_01v8      1    0.15 1   1  o1n  enb  vss
}
# Every device is split into units of equal fingers. LVS merges the parallel
# units back into the schematic's single device.
foreach {name model w l nf unit drain gate source} $devices {
    set device($name) [list $model [expr {double($w) / $nf}] $l $unit $drain $gate $source]
    set count($name) [expr {$nf / $unit}]
}
set ports {vdd vss en inp inn o1p o1n x1 y2 pb nb}
set pairs {inp inn zp zn o1p o1n pullp pulln cmp cmn x1p x1n y2p y2n pushp pushn pbp pbn upinp upinn dno1p dno1n}
set sides {inp p inn n zp p zn n o1p p o1n n}

# DRAWING RULES
set unit_gap 0.5
set track_pitch 0.6
set column_pitch 1.0
set small_slot 3.0
set ring_width 0.6

# A cell left by an earlier run would be loaded and drawn over, so it is removed first.
snap internal
file delete -force wrac_cmff.mag
load wrac_cmff

# HELPERS
proc f {value} { format %.3f $value }

proc rect {layer x0 y0 x1 y1} {
    box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    paint $layer
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Order turned through 180 degrees with the sides swapped
proc mirror {left {middle {}}} {
    set right {}
    foreach name [lreverse $left] { lappend right [partner $name] }
    concat $left $middle $right
}

# Other side of a device or net
proc partner {name} {
    set index [lsearch -exact $::pairs $name]
    if {$index < 0} { return $name }
    lindex $::pairs [expr {$index ^ 1}]
}

# Common-centroid order of two devices: ABBA groups on the left half, and the
# right half turned through 180 degrees with the sides swapped.
proc centroid {a b} {
    set units $::count($a)
    if {$units != $::count($b) || $units % 2} { error "$a and $b need equal, even unit counts" }
    set groups [lrepeat [expr {($units + 3) / 4}] $a $b $b $a]
    mirror [lrange [concat {*}$groups] 0 [expr {$units - 1}]]
}

proc check_counts {order names} {
    foreach name $names {
        set drawn [llength [lsearch -all -exact $order $name]]
        if {$drawn != $::count($name)} { error "$name: $drawn units drawn, $::count($name) needed" }
    }
}

# A track request is kept until the columns are placed: net, y, and the x span of its vias.
proc request {net y x0 x1} { lappend ::tracks [list $net $y $x0 $x1] }

proc rail_of {model} { expr {[string match pfet* $model] ? "vdd" : "vss"} }

proc side_of {net} { expr {[dict exists $::sides $net] ? [dict get $::sides $net] : ""} }

# Orders a row's tracks from the bottom up: one side's nets, the shared nets,
# then the other side's partners in mirrored order.
proc arrange {nets} {
    set low {}
    set middle {}
    set high {}
    foreach net $nets {
        switch -- [side_of $net] { p { lappend low $net } n {} default { lappend middle $net } }
    }
    foreach net [lreverse $low] { if {[partner $net] in $nets} { lappend high [partner $net] } }
    foreach net $nets { if {[side_of $net] eq "n" && $net ni $high} { lappend high $net } }
    set rail [lsearch -inline -regexp $middle {^(vdd|vss)$}]
    if {[llength $low] && $rail ne ""} {
        set middle [concat $rail [lsearch -all -inline -not -exact $middle $rail] $rail]
    }
    concat $low $middle $high
}

# Places one row of units centred on x = 0 above the current cursor and wires
# every strip and gate to a horizontal metal2 track. Wide rows carry their
# source and drain tracks over the diffusion, small rows jog them out below.
# The p side's gate tracks lie below the row and the n side's above, so the
# row turned through 180 degrees swaps the sides.
proc row {order {kind wide}} {
    global device unit_gap track_pitch small_slot cursor
    incr ::row_index

    set units {}
    set width 0
    set height 0
    set gates {}
    set terminals {}
    set both 0
    foreach entry $order {
        set dummy [string match -* $entry]
        set name [string trimleft $entry -]
        lassign $device($name) model wf l nf drain gate source
        set rail [rail_of $model]
        if {$dummy} { set drain $rail; set gate $rail; set source $rail }
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2 + 0.145 + ([string match pfet* $model] ? 0.18 : 0)}]
        if {$kind eq "small"} { set half [expr {$small_slot / 2}] }
        lappend units [list $name $dummy $model $wf $l $nf $drain $gate $source $pitch $half]
        set width [expr {$width + 2 * $half + $unit_gap}]
        set height [expr {max($height, $wf / 2 + 0.5)}]
        if {!$dummy && $gate ni $gates} { lappend gates $gate }
        foreach net [list $source $drain] { if {$net ni $terminals} { lappend terminals $net } }
        if {$l < 0.26 && $nf > 1} { set both 1 }
    }
    set gates [arrange $gates]
    set terminals [arrange $terminals]

    # Track lists, nearest to the row first
    set below {}
    set above {}
    if {$kind eq "small"} {
        # The rail runs on both sides, next to the p and n tracks, so that
        # each of them has the same neighbour.
        foreach net $terminals { if {[side_of $net] eq "p"} { lappend below $net } }
        foreach net [lreverse $terminals] { if {[side_of $net] eq "n"} { lappend above $net } }
        lappend below $rail
        lappend above $rail
        foreach net $terminals { if {[side_of $net] eq "" && $net ni $below} { lappend below $net } }
        foreach net $gates { if {$net ni $above} { lappend above $net } }
    } elseif {$both} {
        # Each unit's fingers alternate between the two sides, so both gate
        # lines run on both sides, with a rail between them as a shield.
        if {[llength $gates] == 2} { set gates [linsert $gates 1 $rail] }
        set below $gates
        set above [lreverse $gates]
    } else {
        foreach net $gates { if {[side_of $net] eq "p"} { lappend below $net } else { lappend above $net } }
    }
    set centre [expr {$cursor + 0.4 + [llength $below] * $track_pitch + $height}]
    foreach net $below {
        set track_y($net,below) [expr {$centre - $height - ([lsearch -exact $below $net] + 1) * $track_pitch}]
    }
    foreach net $above {
        set track_y($net,above) [expr {$centre + $height + ([lsearch -exact $above $net] + 1) * $track_pitch}]
    }
    set row_x [expr {($width - $unit_gap) / 2}]
    if {$both || $kind eq "small"} {
        request $rail $track_y($rail,below) -$row_x $row_x
        request $rail $track_y($rail,above) -$row_x $row_x
    }

    # Tracks over the diffusion
    # The tracks are spread over the widest unit. A narrower unit, such as the
    # quarter x1 copy, must find its own nets' tracks within its diffusion.
    set span 0
    foreach unit $units { set span [expr {max($span, [lindex $unit 3] - 0.6)}] }
    if {$kind eq "wide"} {
        set step [expr {[llength $terminals] > 1 ? min(0.6, $span / ([llength $terminals] - 1)) : 0}]
        set y [expr {$centre - $step * ([llength $terminals] - 1) / 2}]
        foreach net $terminals { lappend track_y($net,over) $y; set y [expr {$y + $step}] }
        foreach unit $units {
            lassign $unit name dummy model wf l nf drain gate source
            if {$dummy} { set drain [rail_of $model]; set source $drain }
            foreach net [list $drain $source] {
                foreach ty $track_y($net,over) {
                    if {abs($ty - $centre) > $wf / 2 - 0.16} { error "$name: the $net track misses its diffusion" }
                }
            }
        }
    }

    # Units
    set x -$row_x
    set vias {}
    set number 0
    foreach unit $units {
        lassign $unit name dummy model wf l nf drain gate source pitch half
        set cx [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $unit_gap}]
        set instance "r$::row_index\_[incr number]_$name"
        box [f $cx]um [f $centre]um [f $cx]um [f $centre]um
        magic::gencell sky130::sky130_fd_pr__$model $instance w [f $wf] l $l nf $nf guard 0
        lassign [box values] x0 y0 x1 y1
        select cell $instance
        move w [expr {($x1 - $x0) / 2}]i
        move s [expr {($y1 - $y0) / 2}]i
        select clear

        set pad [expr {$wf / 2 + ([string match pfet* $model] ? 0.32 : 0.275)}]
        if {$dummy} {
            rect metal1 [expr {$cx - $nf * $pitch / 2 - 0.115}] [expr {$centre - $pad - 0.115}] \
                [expr {$cx + $nf * $pitch / 2 + 0.115}] [expr {$centre + $pad + 0.115}]
            foreach ty $track_y($drain,over) { lappend vias [list $drain $cx $ty] }
            continue
        }

        # Source and drain strips
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set net [expr {$i % 2 ? $drain : $source}]
            if {$kind eq "wide"} {
                foreach ty $track_y($net,over) { lappend vias [list $net $sx $ty] }
                continue
            }
            # An n-side drain is taken from the left strip, which mirrors its p-side partner.
            if {[side_of $drain] eq "n"} { set net [expr {$i % 2 ? $source : $drain}] }
            set jog [expr {$cx + ($i ? 0.9 : -0.9)}]
            set ty [expr {[info exists track_y($net,below)] ? $track_y($net,below) : $track_y($net,above)}]
            rect metal1 [expr {min($sx, $jog)}] [expr {$centre - 0.115}] [expr {max($sx, $jog)}] [expr {$centre + 0.115}]
            rect metal1 [expr {$jog - 0.13}] [expr {min($ty, $centre)}] [expr {$jog + 0.13}] [expr {max($ty, $centre)}]
            lappend vias [list $net $jog $ty]
        }

        # Gate pads
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
            if {$both} {
                set side [expr {$j % 2 ? "above" : "below"}]
            } elseif {$kind eq "small"} {
                set side above
            } else {
                set side [expr {[info exists track_y($gate,below)] ? "below" : "above"}]
            }
            set sign [expr {$side eq "above" ? 1 : -1}]
            set gate_y [expr {$centre + $sign * $pad}]
            set ty $track_y($gate,$side)
            rect metal1 [expr {$gx - 0.145}] [expr {min($gate_y, $ty)}] [expr {$gx + 0.145}] [expr {max($gate_y, $ty)}]
            lappend vias [list $gate $gx $ty]
        }

        # A lone short-gate pad is under the metal1 minimum area, so it is lengthened outward.
        if {$nf == 1 && $l < 0.4} {
            rect metal1 [expr {$cx - 0.145}] [expr {$centre - $pad - 0.3}] [expr {$cx + 0.145}] [expr {$centre - $pad}]
        }
    }

    # Collect tracks
    foreach via $vias {
        lassign $via net vx vy
        via12 $vx $vy
        if {![info exists reach($net,$vy)]} { set reach($net,$vy) [list $vx $vx] }
        lassign $reach($net,$vy) x0 x1
        set reach($net,$vy) [list [expr {min($x0, $vx)}] [expr {max($x1, $vx)}]]
    }
    foreach key [array names reach] {
        lassign [split $key ,] net vy
        request $net $vy {*}$reach($key)
    }
    set ::cursor [expr {$centre + $height + [llength $above] * $track_pitch + 0.4}]
    lappend ::row_widths $width
}

# A tap strip across the n-well between PMOS rows keeps every p-diffusion
# within the 15 um latch-up distance of an n-tap.
proc tap_strip {} {
    lappend ::strips [expr {$::cursor + 0.2}]
    set ::cursor [expr {$::cursor + 0.4 + $::ring_width}]
}

# Tap ring as four rectangles, with its contacts kept off the corners.
proc ring {x0 y0 x1 y1 diff contact} {
    set w $::ring_width
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}] h] [list $x0 [expr {$y1 - $w}] $x1 $y1 h] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1 v] [list [expr {$x1 - $w}] $y0 $x1 $y1 v]]
    foreach side $sides {
        lassign $side a b c d direction
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        if {$direction eq "h"} {
            set mid [expr {($b + $d) / 2}]
            rect $contact [expr {$a + 0.4 + $w}] [expr {$mid - 0.085}] [expr {$c - 0.4 - $w}] [expr {$mid + 0.085}]
            rect viali [expr {$a + 0.4 + $w}] [expr {$mid - 0.085}] [expr {$c - 0.4 - $w}] [expr {$mid + 0.085}]
        } else {
            set mid [expr {($a + $c) / 2}]
            rect $contact [expr {$mid - 0.085}] [expr {$b + 0.4 + $w}] [expr {$mid + 0.085}] [expr {$d - 0.4 - $w}]
            rect viali [expr {$mid - 0.085}] [expr {$b + 0.4 + $w}] [expr {$mid + 0.085}] [expr {$d - 0.4 - $w}]
        }
    }
}

# NMOS ROWS
set tracks {}
set row_index 0
set cursor 0.0
row {dno1p invn dno1n} small
row [concat -y2p [centroid y2p y2n] -y2n]
set mirrors [mirror {pullp zp cmp x1n zn pulln}]
check_counts $mirrors {zp zn pullp pulln cmp cmn x1p x1n}
row [concat -pullp $mirrors -pulln]
set nmos_top $cursor

# PMOS ROWS
set cursor [expr {$cursor + 3.0}]
set pmos_bottom $cursor
set strips {}
row [concat -inp [centroid inp inn] -inn]
tap_strip
set push [mirror [list pushp pushn cmdiode pushp] cmdiode]
check_counts $push {pushp pushn cmdiode}
row [concat -pushp $push -pushn]
tap_strip
set half_x1 [lrepeat [expr {$count(x1diode) / 2}] x1diode]
row [concat -x1diode $half_x1 [centroid pbp pbn] $half_x1 -x1diode]
tap_strip
row {upinp upcm1 invp upx1 upinn} small
set pmos_top $cursor

# COLUMNS
# Each side's nets rise in their own column, shared nets in a column on both
# sides, so the two halves carry the same wiring.
set row_half [expr {[tcl::mathfunc::max {*}$row_widths] / 2}]
set left {zp o1p inp cm1 x1 y2 pb en enb}
set right {zn o1n inn cm1 x1 y2 pb en enb}
foreach net_left $left net_right $right {
    set x [expr {$row_half + 0.8 + [lsearch -exact $left $net_left] * $column_pitch}]
    lappend columns($net_left) [expr {-$x}]
    lappend columns($net_right) $x
}
set ring_x [expr {$x + 0.8 + $ring_width / 2}]

# TRACKS
foreach track $tracks {
    lassign $track net y x0 x1
    if {$net in {vdd vss}} {
        set reach [list [expr {-$ring_x}] $ring_x]
        via12 [expr {-$ring_x}] $y
        via12 $ring_x $y
    } else {
        set reach $columns($net)
        foreach x $columns($net) {
            via23 $x $y
            lappend column_span($net,$x) $y
        }
    }
    set x0 [tcl::mathfunc::min $x0 {*}$reach]
    set x1 [tcl::mathfunc::max $x1 {*}$reach]
    rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}
# The two columns of a pair span the same height.
foreach key [array names column_span] {
    lassign [split $key ,] net x
    set heights $column_span($key)
    foreach other [array names column_span "[partner $net],*"] { lappend heights {*}$column_span($other) }
    set y0 [tcl::mathfunc::min {*}$heights]
    set y1 [tcl::mathfunc::max {*}$heights]
    set y1 [expr {max($y1, $y0 + 0.4)}]
    rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    set label_y($net) $y1
}

# RINGS AND WELL
set outer [expr {$ring_x + $ring_width / 2}]
ring [expr {-$outer}] -0.9 $outer [expr {$nmos_top + 0.9}] psubdiff psubdiffcont
ring [expr {-$outer}] [expr {$pmos_bottom - 0.9}] $outer [expr {$pmos_top + 0.9}] nsubdiff nsubdiffcont
foreach y $strips {
    set top [expr {$y + $ring_width}]
    set mid [expr {$y + $ring_width / 2}]
    foreach layer {nsubdiff locali metal1} { rect $layer [expr {-$outer}] $y $outer $top }
    foreach layer {nsubdiffcont viali} { rect $layer [expr {-$ring_x + 1.0}] [expr {$mid - 0.085}] [expr {$ring_x - 1.0}] [expr {$mid + 0.085}] }
}
rect nwell [expr {-$outer - 0.4}] [expr {$pmos_bottom - 1.3}] [expr {$outer + 0.4}] [expr {$pmos_top + 1.3}]

# PORTS
foreach net $ports {
    switch $net {
        vdd { set spot [list [expr {-$outer + 0.3}] [expr {$pmos_top + 0.6}] metal1] }
        vss { set spot [list [expr {-$outer + 0.3}] -0.6 metal1] }
        nb { set spot [list [expr {-$outer - 1.5}] [expr {$pmos_top + 0.3}] metal3] }
        default { set spot [list [lindex $columns($net) 0] $label_y($net) metal3] }
    }
    lassign $spot x y layer
    if {$net eq "nb"} { rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}] }
    box [f [expr {$x - 0.15}]]um [f [expr {$y - 0.15}]]um [f [expr {$x + 0.15}]]um [f [expr {$y + 0.15}]]um
    label $net c $layer
    port make [expr {[lsearch -exact $ports $net] + 1}]
}

# CHECK AND SAVE
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "wrac_cmff: [expr {[llength $errors] / 2}] DRC rule groups in the top cell"
foreach {why boxes} $errors { puts "  $why ([llength $boxes])" }
writeall force
quit -noprompt
