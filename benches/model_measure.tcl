# WRDATA FILES
# ngspice writes a scale column before each vector. Rows come back as the scale and the vectors.
# Every word must be a finite number, the scale columns of a row must agree, and the scale must rise.
proc finite_number {word} {
    if {![string is double -strict $word]} { return 0 }
    if {[catch {expr {abs($word) < Inf}} bounded]} { return 0 }
    return $bounded
}

proc read_vectors {path count} {
    if {![file readable $path]} { error "missing $path" }
    set channel [open $path]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 * $count} { error "$path: expected [expr {2 * $count}] columns, found [llength $words]" }
        foreach word $words {
            if {![finite_number $word]} { error "$path: line $number: not a number: $word" }
        }
        set row [list [lindex $words 0]]
        foreach {scale value} $words {
            if {$scale != [lindex $words 0]} { error "$path: line $number: the scale columns differ ($scale, [lindex $words 0])" }
            lappend row $value
        }
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path: line $number: the scale [lindex $row 0] does not rise"
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} { error "$path holds no waveform" }
    return $rows
}

proc sample {rows column time} {
    set previous [lindex $rows 0]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            set t0 [lindex $previous 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {$t == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "time $time lies past the end of the record"
}

# First time after $after that column crosses half of the supply in the given direction.
proc edge {rows column supply after direction} {
    set level [expr {$supply / 2.0}]
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t > $after && $previous ne {}} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {($direction > 0 && $v0 < $level && $v1 >= $level) || ($direction < 0 && $v0 > $level && $v1 <= $level)} {
                set t0 [lindex $previous 0]
                return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t - $t0)}]
            }
        }
        set previous $row
    }
    error "no edge after $after in column $column"
}

# LOOP FIT
# Gain and dominant pole from the low-frequency end, where T = T0 / (1 + jf/fp1): the first row and
# the first row 10% lower fix both.
proc low_frequency {rows} {
    lassign [lindex $rows 0] f1 m1
    foreach row $rows {
        lassign $row f2 m2
        if {$m2 < 0.9 * $m1} {
            set pole_squared [expr {($m2 * $m2 * $f2 * $f2 - $m1 * $m1 * $f1 * $f1) / ($m1 * $m1 - $m2 * $m2)}]
            if {$pole_squared <= 0.0} { error "the low-frequency end does not fall as one pole" }
            return [list [expr {$m1 * sqrt(1.0 + $f1 * $f1 / $pole_squared)}] [expr {sqrt($pole_squared)}]]
        }
    }
    error "the loop gain never falls by 10%"
}

# T(f) = T0 (1 + jf/fz) / ((1 + jf/fp1) (1 + jf/fp2)). fp2 and fz are searched for the least error in
# phase and magnitude within a factor of 4 of crossover, on a coarse grid from 0.3 to 300 times the
# crossover (a zero at 1e15 Hz stands for none), then on a fine grid around the best point.
proc loop_error {points t0 pole1 pole2 zero} {
    set error 0.0
    foreach {f magnitude degrees} $points {
        set phase [expr {(-atan($f / $pole1) - atan($f / $pole2) + atan($f / $zero)) * 180.0 / 3.141592653589793}]
        set gain [expr {$t0 * sqrt(1.0 + ($f / $zero) ** 2) / sqrt((1.0 + ($f / $pole1) ** 2) * (1.0 + ($f / $pole2) ** 2))}]
        set error [expr {$error + ($phase - $degrees) ** 2 + (20.0 * log10($gain / $magnitude)) ** 2}]
    }
    return $error
}

proc loop_fit {rows} {
    lassign [low_frequency $rows] t0 pole1
    set crossover {}
    foreach row $rows {
        lassign $row f magnitude
        if {$crossover eq {} && $magnitude < 1.0} { set crossover $f }
    }
    if {$crossover eq {}} { error "the loop has no crossover" }
    set points {}
    foreach row $rows {
        lassign $row f magnitude degrees
        if {$f >= $crossover / 4.0 && $f <= $crossover * 4.0} { lappend points $f $magnitude $degrees }
    }
    if {[llength $points] < 15} { error "fewer than five points near crossover" }

    set step [expr {pow(1000.0, 1.0 / 60.0)}]
    set best {}
    for {set i 0} {$i <= 60} {incr i} {
        set pole2 [expr {$crossover * 0.3 * $step ** $i}]
        for {set j -61} {$j <= 61} {incr j} {
            if {$j == 0} continue
            set sign [expr {$j > 0 ? 1.0 : -1.0}]
            set zero [expr {abs($j) == 61 ? $sign * 1e15 : $sign * $crossover * 0.3 * $step ** (abs($j) - 1)}]
            set error [loop_error $points $t0 $pole1 $pole2 $zero]
            if {$best eq {} || $error < [lindex $best 0]} { set best [list $error $pole2 $zero] }
        }
    }
    # Fine search: a grid of 21 by 21 around the best point, recentred each round as it shrinks.
    set span $step
    for {set round 0} {$round < 8} {incr round} {
        lassign $best error pole2_centre zero_centre
        for {set i -10} {$i <= 10} {incr i} {
            set pole2 [expr {$pole2_centre * $span ** ($i / 10.0)}]
            for {set j -10} {$j <= 10} {incr j} {
                set zero [expr {$zero_centre * $span ** ($j / 10.0)}]
                set error [loop_error $points $t0 $pole1 $pole2 $zero]
                if {$error < [lindex $best 0]} { set best [list $error $pole2 $zero] }
            }
        }
        set span [expr {sqrt($span)}]
    }
    lassign $best error pole2 zero
    return [list $t0 $pole1 $crossover $pole2 $zero [expr {sqrt($error / ([llength $points] / 3))}]]
}

# Sampling parameters from two cycles (dark, then a larger input) of the transfer record: the pins at
# the clamp edges give vcm - col on each bank, the output at the ADC edge over the closed-loop gain
# gives the difference the banks held. Columns: col, vcm, p_shr_e, p_shs_e, p_amp, outp, outn.
proc transfer_fit {rows supply loop_gain} {
    foreach cycle {0 1} {
        set start [expr {$cycle * 200e-9}]
        set reset_edge [edge $rows 3 $supply $start -1]
        set signal_edge [edge $rows 4 $supply $start -1]
        set pin($cycle) [expr {([sample $rows 2 $reset_edge] - [sample $rows 1 $reset_edge])
                              - ([sample $rows 2 $signal_edge] - [sample $rows 1 $signal_edge])}]
        set out_time [expr {$start + 196e-9}]
        set held($cycle) [expr {-([sample $rows 6 $out_time] - [sample $rows 7 $out_time]) / $loop_gain}]
    }
    if {abs($pin(1) - $pin(0)) < 0.05} { error "the second cycle moved the column by less than 50 mV" }
    set gain [expr {($held(1) - $held(0)) / ($pin(1) - $pin(0))}]
    return [list $gain [expr {$held(0) - $gain * $pin(0)}]]
}

# Steepest slope of the difference of two columns within a time window.
proc steepest {rows plus minus from to} {
    set slope 0.0
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t > $from && $t < $to && $previous ne {} && $t > [lindex $previous 0]} {
            set rate [expr {abs(([lindex $row $plus] - [lindex $row $minus]) - ([lindex $previous $plus] - [lindex $previous $minus]))
                            / ($t - [lindex $previous 0])}]
            if {$rate > $slope} { set slope $rate }
        }
        set previous $row
    }
    if {$slope == 0.0} { error "no slope between $from and $to" }
    return $slope
}

# Model against transistors: the differential outputs 80 ns after the first amplify edge past 200 ns.
# The pin record holds p_amp in column 13 and outp, outn in 14 and 15; the model record holds outp
# and outn in columns 1 and 2.
proc agreement {pins record supply} {
    set read_time [expr {[edge $pins 13 $supply 200e-9 1] + 80e-9}]
    set transistor [expr {[sample $pins 14 $read_time] - [sample $pins 15 $read_time]}]
    set model [expr {[sample $record 1 $read_time] - [sample $record 2 $read_time]}]
    return [list $transistor $model [expr {abs($model - $transistor) * 1e3}]]
}
