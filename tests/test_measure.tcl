package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure.tcl]
set cases [file join $root tests cases measure]
source $script

# SCRATCH FOLDER
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {body error}
tcltest::configure {*}$argv

# FAILURE RECORD
# Each failed test is noted, so that the listed misses can be told from new failures.
set failed {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# HELPERS
set pi [expr {acos(-1)}]

proc write_table {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.12e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the command-line entry and returns its exit status, standard output and standard error.
proc run_measure {args} {
    set errors [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    return [list $status [string trim $output] [string trim $error_text]]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend values $name $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# A failed run must exit non-zero, say why and print no figure.
proc refused {result pattern} {
    lassign $result status output error_text
    if {$status == 0} {
        return "exit status 0"
    }
    if {[figures $output] ne {}} {
        return "figures printed: $output"
    }
    if {![string match -nocase $pattern $error_text]} {
        return "message '$error_text' does not match '$pattern'"
    }
    return refused
}

proc message_of {body} {
    if {[catch {uplevel 1 $body} message]} {
        return $message
    }
    return "no error"
}

# WAVEFORM GENERATORS
# A settling case is a shape, a command prefix that takes the time since the step in seconds. Both
# runs of a bench sample one shape every 0.1 ns, the normal run to its end and the held run 400 ns
# past the step, as the decks do.
proc sampled {shape step stop} {
    set times {}
    set values {}
    set count [expr {round($stop / 0.1e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend values [{*}$shape [expr {$time - $step}]]
    }
    return [list $times $values]
}

proc settle_runs {shape step stop} {
    return [concat [sampled $shape $step $stop] [sampled $shape $step [expr {$step + 400e-9}]]]
}

proc first_order {initial swing tau delay elapsed} {
    set elapsed [expr {$elapsed - $delay}]
    expr {$elapsed <= 0 ? $initial : $initial + $swing * (1 - exp(-$elapsed / $tau))}
}

# Underdamped second-order step from 0 to 1 at the step instant.
proc ringing_value {elapsed} {
    set zeta 0.3
    set omega [expr {2 * $::pi * 50e6}]
    if {$elapsed <= 0} {
        return 0.0
    }
    set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
    return [expr {1 - exp(-$zeta * $omega * $elapsed) * (cos($damped * $elapsed) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $elapsed))}]
}

# A fast step with a 2% tail of 15 ns, from 0 to 1.
proc doublet {elapsed} {
    if {$elapsed <= 0} {
        return 0.0
    }
    expr {1 - 0.98 * exp(-$elapsed / 4e-9) - 0.02 * exp(-$elapsed / 15e-9)}
}

# Last time before the end of the scan that the shape lies outside a band around a level, by a
# backward scan in 10 ps steps and a bisection, in ns after the step.
proc band_exit_ns {shape level end} {
    set band [expr {1e-3 * abs($level)}]
    set high $end
    set low [expr {$end - 1e-11}]
    while {abs([{*}$shape $low] - $level) < $band} {
        set high $low
        set low [expr {$low - 1e-11}]
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2}]
        if {abs([{*}$shape $middle] - $level) < $band} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$low * 1e9}]
}

# Exact settling against the final level, and what a band around the value at the read instant
# would have given.
proc exact_settle_ns {shape} {
    band_exit_ns $shape [{*}$shape 1.0] 300e-9
}

proc read_instant_ns {shape read} {
    band_exit_ns $shape [{*}$shape $read] $read
}

# Loop gain of a DC gain over real poles (Hz), at frequency f, as {re im}.
proc poles_gain {gain poles f} {
    set re $gain
    set im 0.0
    foreach pole $poles {
        set a 1.0
        set b [expr {$f / $pole}]
        set den [expr {$a * $a + $b * $b}]
        set new_re [expr {($re * $a + $im * $b) / $den}]
        set new_im [expr {($im * $a - $re * $b) / $den}]
        set re $new_re
        set im $new_im
    }
    return [list $re $im]
}

proc magnitude {pair} {
    lassign $pair re im
    expr {hypot($re, $im)}
}

# Injection ratios tv = ti = 2T + 1, for which the double-injection formula returns T exactly,
# from 1 kHz to 10 GHz as in the benches.
proc loop_columns {gain poles {per_decade 20}} {
    set freqs {}
    set tv_re {}
    set tv_im {}
    for {set index 0} {$index <= 7 * $per_decade} {incr index} {
        set f [expr {1e3 * pow(10, double($index) / $per_decade)}]
        lassign [poles_gain $gain $poles $f] re im
        lappend freqs $f
        lappend tv_re [expr {2 * $re + 1}]
        lappend tv_im [expr {2 * $im}]
    }
    return [list $freqs $tv_re $tv_im $tv_re $tv_im]
}

proc loop_file {name gain poles} {
    lassign [loop_columns $gain $poles] freqs tv_re tv_im
    set rows {}
    foreach f $freqs re $tv_re im $tv_im {
        lappend rows [list $f $re $im $re $im]
    }
    return [write_table $name {frequency tv tv ti ti} $rows]
}

# Unity-gain frequency and margin of the analytic loop, by bisection on its magnitude.
proc poles_margin {gain poles} {
    set low 1e3
    set high 1e10
    for {set round 0} {$round < 200} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [poles_gain $gain $poles $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set lag 0.0
    foreach pole $poles {
        set lag [expr {$lag + atan($low / $pole) * 180 / $::pi}]
    }
    return [list $low [expr {180 - $lag}]]
}

proc startup_rows {tau_common tau_current current_final} {
    set rows {}
    for {set index 0} {$index <= 7500} {incr index} {
        set time [expr {$index * 0.2e-9}]
        set elapsed [expr {$time - 50e-9}]
        if {$elapsed <= 0} {
            set common 0.0
            set current 0.0
        } else {
            set common [expr {0.85 * (1 - exp(-$elapsed / $tau_common))}]
            set current [expr {$current_final * (1 - exp(-$elapsed / $tau_current))}]
        }
        lappend rows [list $time $common $current [expr {1e-3 + 1e4 * $time}]]
    }
    return $rows
}

# SETTLING
set tau 5e-9

test settle-1.1 {first-order step settles to 0.1% in tau ln(1000)} -body {
    lassign [settle_runs [list first_order 0 1 $tau 0] 300e-9 400e-9] times values held_times held_values
    near [measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values] [expr {$tau * log(1000) * 1e9}] 0.01
} -result ok

test settle-1.2 {a step that starts late adds its delay} -body {
    lassign [settle_runs [list first_order 0 1 $tau 12e-9] 300e-9 400e-9] times values held_times held_values
    near [measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values] [expr {12 + $tau * log(1000) * 1e9}] 0.01
} -result ok

test settle-1.3 {a falling step to a negative level takes the band from its magnitude} -body {
    lassign [settle_runs [list first_order 0.5 -1 $tau 0] 300e-9 400e-9] times values held_times held_values
    near [measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values] [expr {$tau * log(2000) * 1e9}] 0.01
} -result ok

test settle-1.4 {a ringing step settles at its last band crossing, not its first} -body {
    lassign [settle_runs ringing_value 300e-9 400e-9] times values held_times held_values
    set expected [exact_settle_ns ringing_value]
    set first 0.0
    while {abs([ringing_value [expr {$first * 1e-9}]] - 1) > 1e-3} {
        set first [expr {$first + 0.01}]
    }
    if {$expected - $first < 20} {
        return "test case rings too little: first crossing $first ns, last $expected ns"
    }
    near [measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values] $expected 0.02
} -result ok

proc oscillation {elapsed} {
    expr {1 + 0.1 * sin(2 * $::pi * 100e6 * $elapsed)}
}

test settle-1.5 {an output that still moves at the end of the held run fails} -body {
    lassign [settle_runs oscillation 300e-9 400e-9] times values held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*never settles*}

test settle-1.6 {an output already inside the band has no crossing and fails} -body {
    lassign [settle_runs [list first_order 1 0 $tau 0] 300e-9 400e-9] times values held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*no crossing*}

test settle-1.7 {a settled value of zero fails} -body {
    lassign [settle_runs [list first_order 0 0 $tau 0] 300e-9 400e-9] times values held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*band is empty*}

test settle-1.8 {a held run that ends less than 100 ns after the read instant fails} -body {
    set shape [list first_order 0 1 $tau 0]
    lassign [sampled $shape 300e-9 400e-9] times values
    lassign [sampled $shape 300e-9 480e-9] held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*held run ends*}

test settle-1.9 {a scale that does not rise fails, in either run} -body {
    lassign [settle_runs [list first_order 0 1 $tau 0] 300e-9 400e-9] times values held_times held_values
    list [message_of {measure::settle_ns {0 1e-9 1e-9 2e-9} {0 1 1 1} 0 2e-9 $held_times $held_values}] \
        [message_of {measure::settle_ns $times $values 300e-9 396e-9 [lreplace $held_times 5 5 0.3e-9] $held_values}]
} -match glob -result {{*does not rise*} {*does not rise*}}

# At the 10 MS/s read instant the tail still moves 0.06 mV/ns. A band around the value there gives
# about 35.5 ns, under the read window and the stretch row's 40 ns, and the true figure is 45.2 ns.
test settle-1.10 {a tail still moving at the read instant reads its true settling} -body {
    lassign [settle_runs doublet 150e-9 200e-9] times values held_times held_values
    set expected [exact_settle_ns doublet]
    set at_read [read_instant_ns doublet 47e-9]
    if {$at_read > 40 || $expected < 45} {
        return "test case: $at_read ns at the read instant, $expected ns settled"
    }
    near [measure::settle_ns $times $values 150e-9 197e-9 $held_times $held_values] $expected 0.01
} -result ok

test settle-1.11 {settling past the read instant is the figure, not a failure} -body {
    lassign [settle_runs [list first_order 0 1 10e-9 0] 150e-9 200e-9] times values held_times held_values
    near [measure::settle_ns $times $values 150e-9 197e-9 $held_times $held_values] [expr {10 * log(1000)}] 0.01
} -result ok

# The held run goes on settling while the normal one is read 1% low from 390 ns.
proc early_edge {elapsed} {
    set value [first_order 0 1 $::tau 0 $elapsed]
    expr {$elapsed > 90e-9 ? 0.99 * $value : $value}
}

test settle-1.12 {a held run that departs from the normal run before the read instant fails} -body {
    lassign [sampled early_edge 300e-9 400e-9] times values
    lassign [sampled [list first_order 0 1 $tau 0] 300e-9 700e-9] held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*departs*}

test settle-1.13 {a normal run that ends before the read instant fails} -body {
    set shape [list first_order 0 1 $tau 0]
    lassign [sampled $shape 300e-9 390e-9] times values
    lassign [sampled $shape 300e-9 700e-9] held_times held_values
    message_of {measure::settle_ns $times $values 300e-9 396e-9 $held_times $held_values}
} -match glob -result {*before the read instant*}

# POWER
test power-1.1 {mean of a ramp over a window that starts and ends between points} -body {
    set times {0 0.7e-9 1.5e-9 2.2e-9 3.1e-9 4e-9}
    set values {}
    foreach time $times {
        lappend values [expr {2e-3 + 5e5 * $time}]
    }
    near [measure::average $times $values 0.3e-9 3.5e-9] [expr {2e-3 + 5e5 * 1.9e-9}] 1e-15
} -result ok

test power-1.2 {a window past the record fails} -body {
    message_of {measure::average {0 1e-9 2e-9} {1 1 1} 0.5e-9 3e-9}
} -match glob -result {*outside the record*}

# GAIN
test gain-1.1 {slope and intercept of two points} -body {
    lassign [measure::line 0.0884 [expr {1.98 * 0.0884 - 3e-3}] 0.468 [expr {1.98 * 0.468 - 3e-3}]] slope intercept
    list [near $slope 1.98 1e-12] [near $intercept -3e-3 1e-12]
} -result {ok ok}

test gain-1.2 {swapped points give the same line} -body {
    lassign [measure::line 0.468 [expr {1.98 * 0.468 - 3e-3}] 0.0884 [expr {1.98 * 0.0884 - 3e-3}]] slope intercept
    list [near $slope 1.98 1e-12] [near $intercept -3e-3 1e-12]
} -result {ok ok}

test gain-1.3 {a negative slope and a positive intercept keep their signs} -body {
    lassign [measure::line 0.1 [expr {-2 * 0.1 + 5e-3}] 0.4 [expr {-2 * 0.4 + 5e-3}]] slope intercept
    list [near $slope -2 1e-12] [near $intercept 5e-3 1e-12]
} -result {ok ok}

test gain-1.4 {two points at one input fail} -body {
    message_of {measure::line 0.2 0.4 0.2 0.5}
} -match glob -result {*both points*}

test gain-1.5 {bench figures are the error against gain 2 and the offset in mV, either order} -body {
    set rows [list [list 0.0884 [expr {1.98 * 0.0884 - 3e-3}]] [list 0.468 [expr {1.98 * 0.468 - 3e-3}]]]
    set forward [figures [lindex [run_measure gain [write_table gain_a.txt {cds_in out} $rows]] 1]]
    set backward [figures [lindex [run_measure gain [write_table gain_b.txt {cds_in out} [lreverse $rows]]] 1]]
    set result {}
    foreach values [list $forward $backward] {
        lappend result [dict keys $values] [near [dict get $values gain_error_pct] -1 1e-9] \
            [near [dict get $values offset_mv] -3 1e-9]
    }
    set result
} -result {{gain_error_pct offset_mv} ok ok {gain_error_pct offset_mv} ok ok}

test gain-1.6 {three points fail} -body {
    refused [run_measure gain [write_table gain_three.txt {cds_in out} {{0.1 0.2} {0.2 0.4} {0.3 0.6}}]] {*expected 2*}
} -result refused

# LOOP GAIN
test loop-1.1 {two-pole loop: margin, DC gain and crossover} -body {
    set poles {1e4 20e6}
    lassign [poles_margin 1000 $poles] unity expected
    lassign [measure::loop_margin {*}[loop_columns 1000 $poles]] margin dc_gain found
    list [near $margin $expected 0.5] [near $dc_gain [expr {20 * log10([magnitude [poles_gain 1000 $poles 1e3]])}] 1e-9] \
        [near [expr {$found / $unity}] 1 0.01]
} -result {ok ok ok}

test loop-1.2 {a loop whose raw phase wraps past -180 keeps its unwrapped lag} -body {
    set poles {1e4 3e6 3e6}
    lassign [poles_margin 1000 $poles] unity expected
    lassign [poles_gain 1000 $poles $unity] re im
    if {$expected >= 0 || atan2($im, $re) <= 0} {
        return "test case does not wrap: margin $expected"
    }
    near [lindex [measure::loop_margin {*}[loop_columns 1000 $poles]] 0] $expected 0.5
} -result ok

# Six poles turn the phase so fast that this case needs 100 points a decade for 0.5 degree.
test loop-1.3 {a lag beyond a full turn is kept, not folded back} -body {
    set poles {1e4 1e6 1e6 1e6 1e6 1e6}
    lassign [poles_margin 1e5 $poles] unity expected
    if {$expected > -180} {
        return "test case lags too little: margin $expected"
    }
    near [lindex [measure::loop_margin {*}[loop_columns 1e5 $poles 100]] 0] $expected 0.5
} -result ok

test loop-1.4 {a loop with positive feedback at low frequency has no margin} -body {
    lindex [measure::loop_margin {*}[loop_columns -1000 {1e4 20e6}]] 0
} -result -180.0

test loop-1.5 {a loop gain below one everywhere fails} -body {
    message_of {measure::loop_margin {*}[loop_columns 0.5 {1e4 20e6}]}
} -match glob -result {*no unity crossing*}

test loop-1.6 {a loop gain above one everywhere fails} -body {
    message_of {measure::loop_margin {*}[loop_columns 1e9 {1e4}]}
} -match glob -result {*no unity crossing*}

test loop-1.7 {loop bench: reset and amplify pairs, DC gain from the reset phase} -body {
    set reset [loop_file loop_reset.txt 1000 {1e4 20e6}]
    set amplify [loop_file loop_amplify.txt 300 {1e4 40e6}]
    lassign [run_measure loop $reset $amplify $amplify $reset] status output
    set values [figures $output]
    set names {}
    foreach {name value} $values {
        lappend names $name
    }
    lassign [poles_margin 1000 {1e4 20e6}] - reset_margin
    lassign [poles_margin 300 {1e4 40e6}] - amplify_margin
    list $status $names [near [lindex $values 1] $reset_margin 0.5] [near [lindex $values 7] $amplify_margin 0.5] \
        [near [lindex $values 11] $amplify_margin 0.5] [near [lindex $values 15] [expr {20 * log10([magnitude [poles_gain 300 {1e4 40e6} 1e3]])}] 1e-6]
} -result {0 {pm_deg unity_mhz dc_gain_db pm_deg unity_mhz pm_deg unity_mhz dc_gain_db pm_deg unity_mhz} ok ok ok ok}

# The two loops cross over at about 10 and 2.9 MHz, and are passed in both orders.
test loop-1.9 {loop bench: crossover in MHz beside each margin} -body {
    set first [loop_file loop_fast.txt 1000 {1e4 20e6}]
    set second [loop_file loop_slow.txt 300 {1e4 40e6}]
    lassign [poles_margin 1000 {1e4 20e6}] fast_unity
    lassign [poles_margin 300 {1e4 40e6}] slow_unity
    lassign [run_measure loop $first $second $second $first] status output
    set found {}
    foreach {name value} [figures $output] {
        if {$name eq "unity_mhz"} {
            lappend found $value
        }
    }
    set result [list $status [llength $found]]
    foreach value $found expected [list $fast_unity $slow_unity $slow_unity $fast_unity] {
        lappend result [near [expr {$value * 1e6 / $expected}] 1 0.01]
    }
    set result
} -result {0 4 ok ok ok ok}

# LOOP GAIN CURVE
proc curve_points {output} {
    set lines [split $output \n]
    set points {}
    foreach line [lrange $lines 1 end] {
        lappend points [regexp -all -inline {\S+} $line]
    }
    return [list [lindex $lines 0] $points]
}

proc poles_phase {poles f} {
    set lag 0.0
    foreach pole $poles {
        set lag [expr {$lag + atan($f / $pole) * 180 / $::pi}]
    }
    return [expr {-$lag}]
}

# Three poles take the phase past -180 deg, which the curve must keep unwrapped. Below a loop gain
# of 1e-6 the twelve digits of the table limit the phase, so those points are not compared.
test loop-curve-1.1 {loop gain curve: magnitude and unwrapped phase of a known loop} -body {
    set poles {1e4 3e6 3e6}
    lassign [run_measure loop_curve [loop_file curve.txt 1000 $poles]] status output
    lassign [curve_points $output] header points
    set worst_gain 0.0
    set worst_phase 0.0
    foreach point $points {
        lassign $point f gain degrees
        set expected [magnitude [poles_gain 1000 $poles $f]]
        if {$expected < 1e-6} {
            continue
        }
        set worst_gain [expr {max($worst_gain, abs($gain / $expected - 1))}]
        set worst_phase [expr {max($worst_phase, abs($degrees - [poles_phase $poles $f]))}]
    }
    list $status $header [llength $points] [lindex $points end 2] [near $worst_gain 0 1e-6] [near $worst_phase 0 1e-6]
} -match glob -result {0 {frequency magnitude phase_deg} 141 -2.* ok ok}

test loop-curve-1.2 {loop gain curve: a missing file, a garbled file or two files fail} -body {
    set good [loop_file curve_good.txt 1000 {1e4 20e6}]
    list [refused [run_measure loop_curve [file join $::scratch none.txt]] {*no such file*}] \
        [refused [run_measure loop_curve [file join $cases settle_truncated.txt]] {*columns are*}] \
        [refused [run_measure loop_curve $good $good] {*expected 1*}] \
        [refused [run_measure loop_curve] {*expected 1*}]
} -result {refused refused refused refused}

# LOOP GAIN BEHIND AN IMPEDANCE RATIO
# With tv = ti the double-injection formula equals simpler wrong ones, so these cases put a known
# loop T behind an impedance ratio r: tv = T (1 + r) + r and ti = T (1 + 1/r) + 1/r.
proc rational_gain {gain zeros poles f} {
    lassign [poles_gain $gain $poles $f] re im
    foreach zero $zeros {
        set b [expr {$f / $zero}]
        lassign [list [expr {$re - $im * $b}] [expr {$im + $re * $b}]] re im
    }
    return [list $re $im]
}

proc rational_phase {zeros poles f} {
    set degrees [poles_phase $poles $f]
    foreach zero $zeros {
        set degrees [expr {$degrees + atan($f / $zero) * 180 / $::pi}]
    }
    return $degrees
}

proc ratio_columns {gain zeros poles ratio {per_decade 20}} {
    set columns [lrepeat 5 {}]
    for {set index 0} {$index <= 7 * $per_decade} {incr index} {
        set f [expr {1e3 * pow(10, double($index) / $per_decade)}]
        lassign [rational_gain $gain $zeros $poles $f] re im
        lset columns 0 end+1 $f
        lset columns 1 end+1 [expr {$re * (1 + $ratio) + $ratio}]
        lset columns 2 end+1 [expr {$im * (1 + $ratio)}]
        lset columns 3 end+1 [expr {$re * (1 + 1.0 / $ratio) + 1.0 / $ratio}]
        lset columns 4 end+1 [expr {$im * (1 + 1.0 / $ratio)}]
    }
    return $columns
}

proc ratio_file {name gain zeros poles ratio} {
    lassign [ratio_columns $gain $zeros $poles $ratio] freqs tv_re tv_im ti_re ti_im
    set rows {}
    foreach f $freqs a $tv_re b $tv_im c $ti_re d $ti_im {
        lappend rows [list $f $a $b $c $d]
    }
    return [write_table $name {frequency tv tv ti ti} $rows]
}

# Falling unity crossings of the analytic loop, from a scan of 2000 points a decade and a
# bisection, each with its margin.
proc falling_crossings {gain zeros poles} {
    set found {}
    set previous [magnitude [rational_gain $gain $zeros $poles 1e3]]
    for {set index 1} {$index <= 14000} {incr index} {
        set f [expr {1e3 * pow(10, $index / 2000.0)}]
        set current [magnitude [rational_gain $gain $zeros $poles $f]]
        if {$previous > 1 && $current <= 1} {
            set low [expr {1e3 * pow(10, ($index - 1) / 2000.0)}]
            set high $f
            for {set round 0} {$round < 100} {incr round} {
                set middle [expr {sqrt($low * $high)}]
                if {[magnitude [rational_gain $gain $zeros $poles $middle]] > 1} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend found $low [expr {180 + [rational_phase $zeros $poles $low]}]
        }
        set previous $current
    }
    return $found
}

test loop-2.1 {two-pole loop behind a ratio of 4: margin, DC gain and crossover} -body {
    lassign [falling_crossings 1000 {} {1e4 20e6}] unity expected
    lassign [measure::loop_margin {*}[ratio_columns 1000 {} {1e4 20e6} 4.0]] margin dc_gain found
    list [near $margin $expected 0.5] [near $dc_gain [expr {20 * log10([magnitude [poles_gain 1000 {1e4 20e6} 1e3]])}] 1e-9] \
        [near [expr {$found / $unity}] 1 0.01]
} -result {ok ok ok}

test loop-2.2 {a lower-margin loop behind a ratio of 0.2} -body {
    set poles {3e4 8e6 30e6}
    lassign [falling_crossings 300 {} $poles] unity expected
    lassign [measure::loop_margin {*}[ratio_columns 300 {} $poles 0.2]] margin dc_gain found
    list [expr {$expected < 45}] [near $margin $expected 0.5] [near [expr {$found / $unity}] 1 0.01]
} -result {1 ok ok}

# T = 1000 (1 + jf/10 MHz)^2 / ((1 + jf/1 kHz) (1 + jf/1 GHz)^3) falls through one near 1 MHz,
# rises through it near 100 MHz and falls again near 3 GHz with far less margin.
test loop-2.3 {of two falling unity crossings the first one counts} -body {
    set zeros {1e7 1e7}
    set poles {1e3 1e9 1e9 1e9}
    set crossings [falling_crossings 1000 $zeros $poles]
    if {[llength $crossings] != 4 || [lindex $crossings 1] - [lindex $crossings 3] < 20} {
        return "test case: falling crossings and margins $crossings"
    }
    lassign $crossings unity expected
    set result {}
    foreach ratio {1.0 3.0} {
        lassign [measure::loop_margin {*}[ratio_columns 1000 $zeros $poles $ratio 100]] margin - found
        lappend result [near $margin $expected 0.5] [near [expr {$found / $unity}] 1 0.01]
    }
    set result
} -result {ok ok ok ok}

test loop-2.4 {loop bench on files behind unequal ratios, in both orders} -body {
    set first [ratio_file loop_ratio_a.txt 1000 {} {1e4 20e6} 5.0]
    set second [ratio_file loop_ratio_b.txt 300 {} {1e4 40e6} 0.3]
    lassign [falling_crossings 1000 {} {1e4 20e6}] - first_margin
    lassign [falling_crossings 300 {} {1e4 40e6}] - second_margin
    lassign [run_measure loop $first $second $second $first] status output
    set margins {}
    foreach {name value} [figures $output] {
        if {$name eq "pm_deg"} {
            lappend margins $value
        }
    }
    set result [list $status]
    foreach value $margins expected [list $first_margin $second_margin $second_margin $first_margin] {
        lappend result [near $value $expected 0.5]
    }
    set result
} -result {0 ok ok ok ok}

test loop-curve-2.1 {loop gain curve behind a ratio of 0.25 draws T itself} -body {
    set poles {1e4 3e6 3e6}
    lassign [run_measure loop_curve [ratio_file curve_ratio.txt 1000 {} $poles 0.25]] status output
    lassign [curve_points $output] header points
    set worst 0.0
    foreach point $points {
        lassign $point f gain degrees
        set expected [magnitude [poles_gain 1000 $poles $f]]
        if {$expected < 1e-6} {
            continue
        }
        set worst [expr {max($worst, abs($gain / $expected - 1), abs($degrees - [poles_phase $poles $f]) / 180)}]
    }
    list $status [near $worst 0 1e-6]
} -result {0 ok}

test loop-1.8 {an odd number of loop files fails} -body {
    refused [run_measure loop [loop_file loop_odd.txt 1000 {1e4 20e6}]] {*pairs*}
} -result refused

test cmloop-1.1 {CM loop bench: margin and crossover in MHz for each file} -body {
    lassign [poles_margin 1000 {1e3 5e6}] unity expected
    lassign [run_measure cmloop [loop_file cm_a.txt 1000 {1e3 5e6}] [loop_file cm_b.txt -1000 {1e3 5e6}]] status output
    set values [figures $output]
    list $status [dict keys $values] [near [lindex $values 1] $expected 0.5] \
        [near [expr {[lindex $values 3] * 1e6 / $unity}] 1 0.01] [lindex $values 5]
} -result {0 {cm_pm_deg cm_crossover_mhz} ok ok -1.8000000000e+02}

# SUPPLY TONE
proc tone_error {amp_cos amp_sin phase} {
    expr {$amp_cos * cos($phase) + $amp_sin * sin($phase)}
}

test psrr-1.1 {first reading the larger: amplitude of the worst tone phase} -body {
    set phase_a [expr {2 * 2 * $::pi * 0.2}]
    set phase_b [expr {3 * 2 * $::pi * 0.2}]
    set error_a [tone_error -4e-5 3e-5 $phase_a]
    set error_b [tone_error -4e-5 3e-5 $phase_b]
    if {abs($error_a) <= abs($error_b)} {
        return "test case: reading b is the larger"
    }
    near [measure::tone_amplitude $phase_a $error_a $phase_b $error_b] 5e-5 1e-15
} -result ok

test psrr-1.2 {second reading the larger: amplitude of the worst tone phase} -body {
    set phase_a [expr {2 * 2 * $::pi * 0.2}]
    set phase_b [expr {3 * 2 * $::pi * 0.2}]
    set error_a [tone_error 3e-5 4e-5 $phase_a]
    set error_b [tone_error 3e-5 4e-5 $phase_b]
    if {abs($error_b) <= abs($error_a)} {
        return "test case: reading a is the larger"
    }
    near [measure::tone_amplitude $phase_a $error_a $phase_b $error_b] 5e-5 1e-15
} -result ok

test psrr-1.3 {readings in phase fail} -body {
    message_of {measure::tone_amplitude 1.0 1e-5 [expr {1.0 + 2 * $::pi}] 2e-5}
} -match glob -result {*in phase*}

test psrr-1.4 {psrr bench: each pair of readings gives one gain's rejection} -body {
    set rows {}
    set amplitudes {{3e-5 4e-5} {-1.2e-4 -0.5e-4} {2e-6 -1.5e-6}}
    foreach cycle {2 3 4 5 6 7} {
        set phase [expr {$cycle * 2 * $::pi * 0.2}]
        lassign [lindex $amplitudes [expr {($cycle - 2) / 2}]] amp_cos amp_sin
        lappend rows [list $cycle $phase [tone_error $amp_cos $amp_sin $phase] 0.05]
    }
    lassign [run_measure psrr [write_table psrr.txt {cycle phase drift tone} $rows]] status output
    set values [figures $output]
    list $status [lrange $values 0 5] [near [lindex $values 5] 60 1e-6] [near [lindex $values 11] [expr {20 * log10(0.05 / 1.3e-4)}] 1e-6] \
        [near [lindex $values 17] [expr {20 * log10(0.05 / 2.5e-6)}] 1e-6] [near [lindex $values 1] [lindex $rows 0 2] 1e-15]
} -match glob -result {0 {err_a * err_b * psrr_db *} ok ok ok ok}

test psrr-1.5 {an odd number of readings fails} -body {
    refused [run_measure psrr [write_table psrr_odd.txt {cycle phase drift tone} {{2 1 1e-5 0.05} {3 2 1e-5 0.05} {4 3 1e-5 0.05}}]] {*pairs*}
} -result refused

# NOISE
set noise_header {kt bank_c feedback_c input_c top_c held_v amplify_v}

test noise-1.1 {sum of known parts} -body {
    lassign [measure::noise_sum 3.6e-21 2e-12 1e-12 180e-6 360e-6] banks held amplify total
    list [near $banks 120 1e-9] [near $held 180 1e-9] [near $amplify 360 1e-9] [near $total 420 1e-9]
} -result {ok ok ok ok}

test noise-1.2 {noise bench prints the capacitances, the three parts and the total} -body {
    lassign [run_measure noise [write_table noise.txt $noise_header {{3.6e-21 2e-12 1e-12 0.45e-12 0.25e-12 180e-6 360e-6}}]] status output
    set values [figures $output]
    list $status [dict keys $values] [near [dict get $values input_pf] 0.45 1e-9] [near [dict get $values top_pf] 0.25 1e-9] [near [dict get $values noise_uv] 420 1e-6]
} -result {0 {bank_pf feedback_pf input_pf top_pf banks_uv held_uv amplify_uv noise_uv} ok ok ok}

test noise-1.3 {a negative part fails} -body {
    message_of {measure::noise_sum 3.6e-21 2e-12 1e-12 -180e-6 360e-6}
} -match glob -result {*positive*}

test noise-1.4 {two rows fail} -body {
    refused [run_measure noise [write_table noise_two.txt $noise_header {{1 1 1 1 1 1 1} {1 1 1 1 1 1 1}}]] {*expected 1*}
} -result refused

# With CF at 0.879 pF and a bank of twice that, as at ff, the kT/C part is sqrt(2 kT C) / CF.
# Swapping C and CF would read 0.35 of it, and doubling C 1.41 times it.
test noise-1.5 {bank and CF columns in their own places} -body {
    lassign [run_measure noise [write_table noise_ff.txt $noise_header {{4.9448e-21 1.7584e-12 0.8792e-12 0.40e-12 0.24e-12 0 0}}]] status output
    set values [figures $output]
    list $status [near [dict get $values banks_uv] 149.99 0.01] [near [dict get $values bank_pf] 1.7584 1e-9] [near [dict get $values feedback_pf] 0.8792 1e-9]
} -result {0 ok ok ok}

test noise-1.6 {the kT/C part scales as the root of C over CF} -body {
    lassign [measure::noise_sum 3.6e-21 4e-12 1e-12 0 0] doubled_c
    lassign [measure::noise_sum 3.6e-21 2e-12 2e-12 0 0] doubled_cf
    list [near $doubled_c [expr {120 * sqrt(2)}] 1e-9] [near $doubled_cf 60 1e-9]
} -result {ok ok}

test noise-1.7 {an island stray that is not positive fails, at either node} -body {
    list [refused [run_measure noise [write_table noise_zero_input.txt $noise_header {{3.6e-21 2e-12 1e-12 0 0.25e-12 180e-6 360e-6}}]] {*island strays*}] \
        [refused [run_measure noise [write_table noise_zero_top.txt $noise_header {{3.6e-21 2e-12 1e-12 0.45e-12 -0.25e-12 180e-6 360e-6}}]] {*island strays*}]
} -result {refused refused}

test noise-1.8 {a table from the bench with design values fails} -body {
    refused [run_measure noise [write_table noise_old.txt {kt bank_c feedback_c held_v amplify_v} {{3.6e-21 2e-12 1e-12 180e-6 360e-6}}]] {*columns are*}
} -result refused

test noise-1.9 {a zero CF fails} -body {
    message_of {measure::noise_sum 3.6e-21 2e-12 0 180e-6 360e-6}
} -match glob -result {*positive*}

# START-UP
proc startup_columns {tau_common tau_current current_final} {
    set columns {{} {} {}}
    foreach row [startup_rows $tau_common $tau_current $current_final] {
        lassign $row time common current
        lset columns 0 end+1 $time
        lset columns 1 end+1 $common
        lset columns 2 end+1 $current
    }
    return $columns
}

test startup-1.1 {output CM later than the supply current} -body {
    lassign [startup_columns 20e-9 15e-9 2.3e-3] times common current
    lassign [measure::startup $times $common $current 50e-9 1.3e-6 1.5e-6] startup_ns idle_ma
    list [near $startup_ns [expr {20 * log(0.85 / 5e-3)}] 0.02] [near $idle_ma 2.3 1e-6]
} -result {ok ok}

test startup-1.2 {supply current later than the output CM} -body {
    lassign [startup_columns 20e-9 40e-9 2.3e-3] times common current
    lassign [measure::startup $times $common $current 50e-9 1.3e-6 1.5e-6] startup_ns
    near $startup_ns [expr {40 * log(50)}] 0.02
} -result ok

test startup-1.3 {a start-up that stays under 0.5 mA never counts} -body {
    lassign [startup_columns 20e-9 15e-9 0.3e-3] times common current
    lassign [measure::startup $times $common $current 50e-9 1.3e-6 1.5e-6] startup_ns idle_ma
    list $startup_ns [near $idle_ma 0.3 1e-6]
} -result {1e6 ok}

test startup-1.4 {start-up bench: both cases, iref pin read in power-down for the first} -body {
    set enable [write_table startup_a.txt {time vc isup iref} [startup_rows 20e-9 15e-9 2.3e-3]]
    set ramp [write_table startup_b.txt {time vc isup iref} [startup_rows 20e-9 40e-9 2.3e-3]]
    lassign [run_measure startup $enable $ramp] status output
    set values [figures $output]
    set names {}
    foreach {name value} $values {
        lappend names $name
    }
    list $status $names [near [lindex $values 3] 1.45e-3 1e-12] [near [lindex $values 5] [expr {20 * log(170)}] 0.02] \
        [near [lindex $values 9] [expr {40 * log(50)}] 0.02]
} -result {0 {idle_ma iref_off_v startup_ns idle_ma startup_ns} ok ok ok}

test startup-1.5 {one file fails} -body {
    refused [run_measure startup [write_table startup_one.txt {time vc isup iref} [startup_rows 20e-9 15e-9 2.3e-3]]] {*expected the enable and the ramp*}
} -result refused

# CDS ERRORS
test fullscale-1.1 {full-scale error in %FS, above and below the ideal output} -body {
    list [near [measure::fullscale_error_pct 0.905 2 0.45] 0.5 1e-12] [near [measure::fullscale_error_pct 0.895 2 0.45] 0.5 1e-12] \
        [near [measure::fullscale_error_pct 0.23 0.5 0.45] 0.5 1e-12]
} -result {ok ok ok}

test small-1.1 {small-step gain error against the dark cycle, high and low} -body {
    set dark_out 1.5e-3
    list [near [measure::small_error_pct [expr {$dark_out + 2 * 4e-3 * 1.01}] $dark_out 2 4.02e-3 0.02e-3] 1 1e-9] \
        [near [measure::small_error_pct [expr {$dark_out + 0.5 * 4e-3 * 0.97}] $dark_out 0.5 4.02e-3 0.02e-3] -3 1e-9]
} -result {ok ok}

test small-1.2 {no small step fails} -body {
    message_of {measure::small_error_pct 1e-3 1e-3 2 4e-3 4e-3}
} -match glob -result {*no small step*}

test peak-1.1 {largest point inside the window, early or late, ignoring larger ones outside} -body {
    set times {0 1 2 3 4 5 6}
    list [measure::peak $times {9 1 5 2 3 4 9} 1 5] [measure::peak $times {9 1 2 3 4 5 9} 1 5] [measure::peak $times {-3 -1 -2 -5 -4 -6 0} 1 5]
} -result {5 5 -1}

test peak-1.2 {a window without points fails} -body {
    message_of {measure::peak {0 1 2} {1 2 3} 1.2 1.8}
} -match glob -result {*no point*}

test cmsweep-1.1 {cmsweep bench: CM error against vcm and full-scale error each cycle} -body {
    set rows {{1 2 0.45 0.905 0.913} {2 0.5 0.45 0.2225 0.885}}
    lassign [run_measure cmsweep [write_table cmsweep.txt {cycle gain cds_in out out_cm} $rows]] status output
    set values [figures $output]
    list $status [near [lindex $values 1] 13 1e-6] [near [lindex $values 3] 0.5 1e-9] [near [lindex $values 5] 15 1e-6] \
        [near [lindex $values 7] 0.25 1e-9] [lindex $values 0] [lindex $values 2]
} -result {0 ok ok ok ok vocm_err_mv fs_err_pct}

test func-1.1 {func bench: full-scale error each cycle} -body {
    set rows {{1 2 0 0.002} {2 1 0.45 0.447}}
    lassign [run_measure func [write_table func.txt {cycle gain cds_in out} $rows]] status output
    set values [figures $output]
    list $status [lindex $values 0] [near [lindex $values 1] 0.2 1e-9] [near [lindex $values 3] 0.3 1e-9]
} -result {0 err_pct_fs ok ok}

test cds_small-1.1 {small-CDS bench: small input, its gain error and the full-scale error} -body {
    set rows [list [list 0 2 0.45 0.903 0.01 0.021 0.014 [expr {0.021 + 2 * 4e-3 * 0.99}]]]
    lassign [run_measure cds_small [write_table cds_small.txt {case gain full_in full_out dark_in dark_out small_in small_out} $rows]] status output
    set values [figures $output]
    list $status [lindex $values 0] [near [lindex $values 1] 4 1e-9] [lindex $values 2] [near [lindex $values 3] -1 1e-9] \
        [lindex $values 4] [near [lindex $values 5] 0.3 1e-9]
} -result {0 small_in_mv ok small_err_pct ok fs_err_pct ok}

test gate_stress-1.1 {gate-stress bench: largest magnitude of each terminal pair from 200 ns on} -body {
    set rows {}
    foreach time {0 100e-9 200e-9 300e-9 400e-9 500e-9 600e-9} {
        set late [expr {$time >= 200e-9}]
        lappend rows [list $time [expr {$late ? 1.0 + $time * 1e6 : 2.5}] 1.1 1.2 1.3 1.4 [expr {-$time * 1e6}]]
    }
    lassign [run_measure gate_stress [write_table gate_stress.txt {time gate_col_r gate_bank_r gate_col_s gate_bank_s gate_bar_r gate_bar_s} $rows]] status output
    set values {}
    foreach {name value} [figures $output] {
        lappend values [format %.6g $value]
    }
    list $status $values
} -result {0 {1.6 1.1 1.2 1.3 1.4 0.6}}

test gate_stress-1.2 {gate-stress bench: a negative excursion larger than the positive peak sets the figure} -body {
    set rows {}
    foreach time {0 100e-9 200e-9 300e-9 400e-9 500e-9 600e-9} {
        set late [expr {$time >= 200e-9}]
        lappend rows [list $time [expr {$late && $time == 400e-9 ? -1.9 : 1.0}] 1.7 [expr {$late ? -1.2 : -2.5}] 0.5 0.5 0.5]
    }
    lassign [run_measure gate_stress [write_table gate_stress.txt {time gate_col_r gate_bank_r gate_col_s gate_bank_s gate_bar_r gate_bar_s} $rows]] status output
    set values {}
    foreach {name value} [figures $output] {
        lappend values [format %.6g $value]
    }
    list $status $values
} -result {0 {1.9 1.7 1.2 0.5 0.5 0.5}}

test trough-1.1 {smallest point inside the window, early or late, ignoring smaller ones outside} -body {
    set times {0 1 2 3 4 5 6}
    list [measure::trough $times {0 3 1 5 4 2 0} 1 5] [measure::trough $times {0 5 4 3 2 1 0} 1 5] [measure::trough $times {3 1 2 5 4 6 -9} 1 5]
} -result {1 1 1}

test trough-1.2 {a window without points fails} -body {
    message_of {measure::trough {0 1 2} {1 2 3} 1.2 1.8}
} -match glob -result {*no point*}

test conversion-1.1 {column reset at 39.5 ns, signal at 79.5 ns, output at 196 ns into the cycle} -body {
    set times {}
    set col {}
    set out {}
    for {set step 0} {$step <= 800} {incr step} {
        lappend times [expr {$step * 1e-9}]
        lappend col [expr {1.5 - $step * 1e-3}]
        lappend out [expr {$step * 2e-3}]
    }
    set values {}
    foreach value [measure::conversion $times $col $out 400e-9] {
        lappend values [format %.9f $value]
    }
    set values
} -result {1.060500000 1.020500000 1.192000000}

# POWER-DOWN AND INPUTS OFF THEIR VALUES
# Every signal is linear between whole nanoseconds, so that readings and means have exact answers.
# Outside cycle 1 each off-state signal leaves the range it has inside, to catch a wrong window.
proc triangle {step low high} {
    set phase [expr {($step - 200) % 40}]
    return [expr {$low + ($high - $low) * (1 - abs($phase - 20) / 20.0)}]
}

# The conversion errors are in volts, against gain 2 times CDS inputs of 0.5 V (cycle 2) and
# 0.51 V (cycle 3). With swap set the outn and ota_inn ranges are the wider ones.
proc powerdown_rows {first_error second_error {swap 0} {stop 800}} {
    set wide {1.35 1.55}
    set narrow {1.40 1.52}
    set input_high {1.80 2.10}
    set input_low {1.80 2.05}
    if {$swap} {
        lassign [list $narrow $wide $input_low $input_high] wide narrow input_high input_low
    }
    set cds {0 0 0.5 0.51}
    set outputs [list 0 0 [expr {1.0 + $first_error}] [expr {1.02 + $second_error}]]
    set rows {}
    for {set step 0} {$step <= $stop} {incr step} {
        set cycle [expr {min($step / 200, 3)}]
        set col [expr {$step % 200 < 60 ? 1.08 : 1.08 - [lindex $cds $cycle]}]
        if {$step >= 200 && $step <= 400} {
            set outp [triangle $step {*}$wide]
            set outn [triangle $step {*}$narrow]
            set inp [triangle $step {*}$input_high]
            set inn [triangle $step {*}$input_low]
            set isup [expr {5e-6 + ($step - 200) * 2e-8}]
            set branches 2e-5
        } else {
            set out [lindex $outputs $cycle]
            set outp [expr {$step < 100 ? 1.8 : ($step < 200 ? 0.2 : 0.9 + $out / 2)}]
            set outn [expr {$step < 100 ? 1.8 : ($step < 200 ? 0.2 : 0.9 - $out / 2)}]
            set inp 2.5
            set inn 2.5
            set isup 1e-3
            set branches 5e-5
        }
        lappend rows [list [expr {$step * 1e-9}] $outp $outn $col $inp $inn $isup $branches]
    }
    return $rows
}

proc powerdown_run {name args} {
    set header {time outp outn col ota_inp ota_inn isup ref_branches}
    return [run_measure powerdown [write_table $name $header [powerdown_rows {*}$args]]]
}

# Figures rounded to nine significant digits, in the order printed.
proc rounded {output} {
    set values {}
    foreach {name value} [figures $output] {
        lappend values $name [format %.9g $value]
    }
    return $values
}

test powerdown-1.1 {power-down bench: off-state figures, both conversions, wake-up at the second} -body {
    lassign [powerdown_run powerdown_a.txt 0.025 -0.004] status output
    list $status [rounded $output]
} -result {0 {off_ref_a 2e-05 off_isup_a 7e-06 off_supply_ua 7 off_outp_v 1.45 off_outn_v 1.46 off_outp_min_v 1.35 off_outp_max_v 1.55 off_outn_min_v 1.4 off_outn_max_v 1.52 off_out_ripple_mv 200 off_inp_max_v 2.1 off_inn_max_v 2.05 off_input_max_v 2.1 col_reset_1 1.08 col_signal_1 0.58 out_1 1.025 first_err_pct_fs 2.5 col_reset_2 1.08 col_signal_2 0.57 out_2 1.016 second_err_pct_fs 0.4 wake_ns 395}}

test powerdown-1.2 {wider ripple and higher input on the other side, wake-up at the first conversion} -body {
    lassign [powerdown_run powerdown_b.txt -0.004 0.025 1] status output
    set values [rounded $output]
    list $status [dict get $values off_outp_v] [dict get $values off_outn_v] [dict get $values off_out_ripple_mv] \
        [dict get $values off_inp_max_v] [dict get $values off_input_max_v] [dict get $values first_err_pct_fs] \
        [dict get $values second_err_pct_fs] [dict get $values wake_ns]
} -result {0 1.46 1.45 200 2.05 2.1 0.4 2.5 195}

test powerdown-1.3 {both conversions within 2 %FS: the first one counts, though the second is closer} -body {
    lassign [powerdown_run powerdown_c.txt 0.015 0.003] status output
    set values [rounded $output]
    list $status [dict get $values first_err_pct_fs] [dict get $values second_err_pct_fs] [dict get $values wake_ns]
} -result {0 1.5 0.3 195}

test powerdown-1.4 {neither conversion within 2 %FS: no wake-up figure, the others printed} -body {
    lassign [powerdown_run powerdown_d.txt 0.025 0.03] status output error_text
    set values [rounded $output]
    list $status [dict size $values] [dict exists $values wake_ns] [dict get $values second_err_pct_fs] \
        [string match {*wake_ns is left out*} $error_text]
} -result {0 21 0 3 1}

test powerdown-1.5 {a record that ends before the second conversion fails} -body {
    refused [powerdown_run powerdown_short.txt 0.025 -0.004 0 700] {*outside the record*}
} -result refused

# Dark, full scale (CDS 0.5 V), over range (0.82 V) and full scale again (0.505 V). The errors of the
# full-scale cycles are in volts.
proc overrange_rows {before_error after_error} {
    set cds {0 0.5 0.82 0.505}
    set outputs [list 0 [expr {1.0 + $before_error}] 1.62 [expr {1.01 + $after_error}]]
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set cycle [expr {min($step / 200, 3)}]
        set col [expr {$step % 200 < 60 ? 1.08 : 1.08 - [lindex $cds $cycle]}]
        set out [lindex $outputs $cycle]
        if {$cycle == 2} {
            lappend rows [list [expr {$step * 1e-9}] 1.73 0.11 $col]
        } else {
            lappend rows [list [expr {$step * 1e-9}] [expr {0.9 + $out / 2}] [expr {0.9 - $out / 2}] $col]
        }
    }
    return $rows
}

test overrange-1.1 {over-range bench: ideal and clipped output, errors before and after, a falling error} -body {
    set path [write_table overrange_a.txt {time outp outn col} [overrange_rows 0.004 0.0035]]
    lassign [run_measure overrange $path] status output
    list $status [rounded $output]
} -result {0 {col_reset_over 1.08 col_signal_over 0.26 over_ideal_v 1.64 over_out_v 1.62 over_outp_v 1.73 over_outn_v 0.11 col_reset_before 1.08 col_signal_before 0.58 out_before 1.004 col_reset_after 1.08 col_signal_after 0.575 out_after 1.0135 before_err_pct_fs 0.4 after_err_pct_fs 0.35 memory_mv -0.5}}

test overrange-1.2 {an error that changes sign reads as its whole change, not the change of its size} -body {
    set path [write_table overrange_b.txt {time outp outn col} [overrange_rows -0.004 0.0035]]
    lassign [run_measure overrange $path] status output
    set values [rounded $output]
    list $status [dict get $values before_err_pct_fs] [dict get $values after_err_pct_fs] [dict get $values memory_mv]
} -result {0 0.4 0.35 7.5}

# One file a run, read at 396 ns, with both vectors sloped around that instant.
proc supply_vcm_file {name out common} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set offset [expr {$step - 396}]
        lappend rows [list [expr {$step * 1e-9}] [expr {$out + $offset * 1e-4}] [expr {$common + $offset * 2e-4}]]
    }
    return [write_table $name {time vd vc} $rows]
}

test supply_vcm-1.1 {vcm and supply-step bench: each output against the nominal run's} -body {
    set files [list [supply_vcm_file vcm_nominal.txt 1.0177 0.91] [supply_vcm_file vcm_low.txt 1.0173 0.862] \
        [supply_vcm_file vcm_high.txt 1.0179 0.958] [supply_vcm_file step_sample.txt 1.0176 0.91] \
        [supply_vcm_file step_amp.txt 1.0174 0.9]]
    lassign [run_measure supply_vcm {*}$files] status output
    list $status [rounded $output]
} -result {0 {nominal_out_v 1.0177 nominal_cm_v 0.91 vcm_low_out_v 1.0173 vcm_low_cm_v 0.862 vcm_low_fs_mv -0.4 vcm_high_out_v 1.0179 vcm_high_cm_v 0.958 vcm_high_fs_mv 0.2 step_sample_out_v 1.0176 step_sample_mv -0.1 step_amp_out_v 1.0174 step_amp_mv -0.3}}

test supply_vcm-1.2 {four runs fail} -body {
    set path [supply_vcm_file vcm_any.txt 1.0177 0.91]
    refused [run_measure supply_vcm $path $path $path $path] {*expected the nominal run*}
} -result refused

# AC GAIN
test gain_db-1.1 {gain in dB of a complex ratio, up and down} -body {
    list [near [measure::gain_db 3 4 0.05 0] 40 1e-9] [near [measure::gain_db 0 -0.05 -3 4] -40 1e-9]
} -result {ok ok}

test gain_db-1.2 {no input fails} -body {
    message_of {measure::gain_db 1 0 0 0}
} -match glob -result {*no signal*}

test stage1_gain-1.1 {stage-1 bench: input to o1 and o1 to output} -body {
    set path [write_table stage1.txt {frequency in_diff in_diff o1_diff o1_diff out_diff out_diff} {{10 1 0 -60 80 -600 -800}}]
    lassign [run_measure stage1_gain $path] status output
    set values [figures $output]
    list $status [lindex $values 0] [near [lindex $values 1] 40 1e-9] [lindex $values 2] [near [lindex $values 3] 20 1e-9]
} -result {0 stage1_db ok stage2_db ok}

test out_swing-1.1 {output-swing bench: droop of each full-scale swing against mid-swing} -body {
    set mid [write_table swing_mid.txt {frequency in_diff in_diff out_diff out_diff} {{1e3 1 0 -56 0}}]
    set high [write_table swing_high.txt {frequency in_diff in_diff out_diff out_diff} {{1e3 1 0 -28 0}}]
    set low [write_table swing_low.txt {frequency in_diff in_diff out_diff out_diff} {{1e3 1 0 0 -42}}]
    lassign [run_measure out_swing $mid $high $low] status output
    set values [figures $output]
    set names {}
    foreach {name value} $values {
        lappend names $name
    }
    list $status $names [near [lindex $values 5] [expr {20 * log10(2)}] 1e-9] [near [lindex $values 9] [expr {20 * log10(56.0 / 42)}] 1e-9]
} -result {0 {a2_mid_db a2_fs_db a2_droop_db a2_fs_db a2_droop_db} ok ok}

test out_swing-1.2 {mid-swing alone fails} -body {
    refused [run_measure out_swing [write_table swing_only.txt {frequency in_diff in_diff out_diff out_diff} {{1e3 1 0 -56 0}}]] {*at least one full-scale*}
} -result refused

# COMMAND LINE
proc held_file {name times values} {
    set rows {}
    foreach time $times value $values {
        lappend rows [list $time $value]
    }
    return [write_table $name {time vd} $rows]
}

test cli-1.1 {settle bench prints settling and power} -body {
    lassign [settle_runs [list first_order 0 1 $tau 0] 300e-9 400e-9] times values held_times held_values
    set rows {}
    foreach time $times value $values {
        lappend rows [list $time $value 4.2e-3]
    }
    lassign [run_measure settle [write_table settle.txt {time vd psup} $rows] [held_file settle_held.txt $held_times $held_values]] status output
    set values [figures $output]
    list $status [dict keys $values] [near [dict get $values settle_ns] [expr {$tau * log(1000) * 1e9}] 0.01] \
        [near [dict get $values power_mw] 4.2 1e-9]
} -result {0 {settle_ns power_mw} ok ok}

test cli-1.2 {settle_fast bench uses its own step and read instant} -body {
    lassign [settle_runs doublet 150e-9 200e-9] times values held_times held_values
    lassign [run_measure settle_fast [held_file fast.txt $times $values] [held_file fast_held.txt $held_times $held_values]] status output
    list $status [near [dict get [figures $output] settle_ns] [exact_settle_ns doublet] 0.01]
} -result {0 ok}

test cli-1.2.1 {settle benches refuse one file, and a held run with the normal run's columns} -body {
    lassign [settle_runs [list first_order 0 1 $tau 0] 300e-9 400e-9] times values held_times held_values
    set rows {}
    foreach time $held_times value $held_values {
        lappend rows [list $time $value 4.2e-3]
    }
    set normal [write_table settle_normal.txt {time vd psup} [lrange $rows 0 4000]]
    list [refused [run_measure settle $normal] {*normal and the held run*}] \
        [refused [run_measure settle_fast [held_file one.txt $times $values]] {*normal and the held run*}] \
        [refused [run_measure settle $normal [write_table settle_wide.txt {time vd psup} $rows]] {*columns are*}]
} -result {refused refused refused}

test cli-1.3 {default files come from SIGNOFF_DIR} -body {
    set folder [file join $::scratch run]
    file mkdir $folder
    file copy -force [write_table gain_run.txt {cds_in out} {{0.25 0.5} {0.75 1.5}}] [file join $folder gain_points.txt]
    set ::env(SIGNOFF_DIR) $folder
    set result [run_measure gain]
    unset ::env(SIGNOFF_DIR)
    lrange $result 0 1
} -result {0 {gain_error_pct = 0.0000000000e+00
offset_mv = 0.0000000000e+00}}

test cli-1.4 {no files and no SIGNOFF_DIR fails} -body {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        unset ::env(SIGNOFF_DIR)
    }
    refused [run_measure gain] {*SIGNOFF_DIR*}
} -result refused

test cli-1.5 {an unknown measurement fails} -body {
    refused [run_measure slew [write_table any.txt {time vd} {{0 0} {1 1}}]] {*unknown measurement*}
} -result refused

test cli-1.6 {a failure in a later case prints none of the earlier figures} -body {
    set good [loop_file loop_good.txt 1000 {1e4 20e6}]
    set flat [loop_file loop_flat.txt 0.5 {1e4 20e6}]
    refused [run_measure loop $good $good $good $flat] {*no unity crossing*}
} -result refused

# MISSING AND GARBLED FILES
set headers {
    settle      {time vd psup}
    settle_fast {time vd}
    gain        {cds_in out}
    loop        {frequency tv tv ti ti}
    cmloop      {frequency tv tv ti ti}
    psrr        {cycle phase drift tone}
    noise       {kt bank_c feedback_c input_c top_c held_v amplify_v}
    startup     {time vc isup iref}
    cmsweep     {cycle gain cds_in out out_cm}
    func        {cycle gain cds_in out}
    cds_small   {case gain full_in full_out dark_in dark_out small_in small_out}
    gate_stress {time gate_col_r gate_bank_r gate_col_s gate_bank_s gate_bar_r gate_bar_s}
    stage1_gain {frequency in_diff in_diff o1_diff o1_diff out_diff out_diff}
    out_swing   {frequency in_diff in_diff out_diff out_diff}
    powerdown   {time outp outn col ota_inp ota_inn isup ref_branches}
    overrange   {time outp outn col}
    supply_vcm  {time vd vc}
}

# The settle benches and the loop bench take pairs, start-up two cases and the output-swing bench
# at least two swings, so each gets the bad file twice. The vcm and supply-step bench takes its five runs.
proc bad_run {name path} {
    if {$name in {settle settle_fast loop startup out_swing}} {
        return [run_measure $name $path $path]
    }
    if {$name eq "supply_vcm"} {
        return [run_measure $name {*}[lrepeat 5 $path]]
    }
    return [run_measure $name $path]
}

foreach {name header} $headers {
    test missing-$name "$name: a missing file fails" -body {
        refused [bad_run $name [file join $::scratch no_such_file.txt]] {*no such file*}
    } -result refused

    test empty-$name "$name: an empty file fails" -body {
        refused [bad_run $name [file join $::cases empty.txt]] {*no data*}
    } -result refused

    test garbled-$name "$name: a word in place of a number fails" -body {
        set row [lrepeat [llength $header] 1.0]
        lset row end 0.5x
        set path [write_text garbled_$name.txt " [join $header {  }]\n [join [lrepeat [llength $header] 0.0] {  }]\n [join $row {  }]\n"]
        refused [bad_run $name $path] {*not a finite number*}
    } -result refused

    test nan-$name "$name: a NaN fails" -body {
        set row [lrepeat [llength $header] 1.0]
        lset row 1 nan
        set path [write_text nan_$name.txt " [join $header {  }]\n [join $row {  }]\n [join $row {  }]\n"]
        refused [bad_run $name $path] {*not a finite number*}
    } -result refused

    if {[lindex $header 0] in {time frequency}} {
        foreach {case times} {repeated {1.0 2.0 2.0 3.0} falling {1.0 2.0 1.5 3.0} word {1.0 2.0 2.5x 3.0}} {
            test scale-$case-$name "$name: a $case [lindex $header 0] fails" -body {
                set lines [list " [join $header {  }]"]
                foreach time $times {
                    lappend lines " [join [concat [list $time] [lrepeat [expr {[llength $header] - 1}] 0.5]] {  }]"
                }
                set expected [expr {$case eq "word" ? "*not a finite number*" : "*line 4: the [lindex $header 0] * does not rise*"}]
                refused [bad_run $name [write_text scale_${case}_$name.txt "[join $lines \n]\n"]] $expected
            } -result refused
        }
    }

    test header-$name "$name: other columns fail" -body {
        set path [write_text header_$name.txt " [join [lreverse $header] {  }]\n [join [lrepeat [llength $header] 1.0] {  }]\n"]
        if {[lreverse $header] eq $header} {
            return "test case: header reads the same reversed"
        }
        refused [bad_run $name $path] {*columns are*}
    } -result refused
}

test garbled-short-row {a row cut short fails} -body {
    refused [run_measure loop [file join $cases loop_short_row.txt] [file join $cases loop_short_row.txt]] {*line 3 has 4 values*}
} -result refused

test garbled-truncated {a file cut inside a number fails} -body {
    set truncated [file join $cases settle_truncated.txt]
    refused [run_measure settle_fast $truncated $truncated] {*not a finite number*}
} -result refused

test garbled-log {an ngspice log in place of a table fails} -body {
    refused [run_measure noise [file join $cases ngspice_log.txt]] {*columns are*}
} -result refused

# RESULT
tcltest::cleanupTests
file delete -force $scratch

set listed {}
set channel [open [file join $root tests misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
        dict set listed $name $reason
    }
}
close $channel

set status 0
foreach name $failed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        puts "unexpected failure: $name"
        set status 1
    }
}
foreach name [dict keys $listed] {
    if {$name ni $failed} {
        puts "listed miss $name no longer fails; remove it from tests/misses.txt"
        set status 1
    }
}
exit $status
