package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_measure.tcl]
set work [file join $root build tests model_measure]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# RECORDS
test read-good "two vectors with their scale columns" -body {
    set rows [read_vectors [write_file good.txt " 0 1 0 2\n 1e-9 3 1e-9 4\n"] 2]
    list [llength $rows] [lindex $rows 1]
} -result {2 {1e-9 3 4}}

test read-missing "a missing record fails" -body {
    read_vectors [file join $work no_such_file.txt] 2
} -returnCodes error -match glob -result "missing *"

test read-garbled "a record with a word in it fails" -body {
    read_vectors [write_file garbled.txt " 0 1 0 2\n 1e-9 3 1e-9 x4\n"] 2
} -returnCodes error -match glob -result "*not a number*"

test read-columns "a record with a cut row fails" -body {
    read_vectors [write_file cut.txt " 0 1 0 2\n 1e-9 3\n"] 2
} -returnCodes error -match glob -result "*expected 4 columns*"

test read-scale-word "a word in a scale column fails" -body {
    read_vectors [write_file scale_word.txt " 0 1 0 2\n 1e-9x 3 1e-9 4\n"] 2
} -returnCodes error -match glob -result "*line 2: not a number: 1e-9x*"

test read-scale-nan "a NaN in a scale column fails" -body {
    read_vectors [write_file scale_nan.txt " 0 1 0 2\n nan 3 nan 4\n"] 2
} -returnCodes error -match glob -result "*not a number: nan*"

test read-value-inf "an infinite value fails" -body {
    read_vectors [write_file value_inf.txt " 0 1 0 2\n 1e-9 inf 1e-9 4\n"] 2
} -returnCodes error -match glob -result "*not a number: inf*"

test read-scale-repeated "a repeated time fails" -body {
    read_vectors [write_file scale_repeated.txt " 0 1 0 2\n 1e-9 3 1e-9 4\n 1e-9 5 1e-9 6\n"] 2
} -returnCodes error -match glob -result "*line 3: the scale 1e-9 does not rise*"

test read-scale-falling "a time that falls fails" -body {
    read_vectors [write_file scale_falling.txt " 0 1 0 2\n 2e-9 3 2e-9 4\n 1e-9 5 1e-9 6\n"] 2
} -returnCodes error -match glob -result "*line 3: the scale 1e-9 does not rise*"

test read-scale-differs "scale columns that disagree fail" -body {
    read_vectors [write_file scale_differs.txt " 0 1 0 2\n 1e-9 3 2e-9 4\n"] 2
} -returnCodes error -match glob -result "*line 2: the scale columns differ*"

test read-empty "a record of one row fails" -body {
    read_vectors [write_file short.txt " 0 1 0 2\n"] 2
} -returnCodes error -match glob -result "*no waveform*"

# INTERPOLATION AND EDGES
set ramp {{0 0.0 1.8} {1e-9 0.0 1.8} {2e-9 1.8 0.0} {3e-9 1.8 0.0} {4e-9 0.0 1.8} {5e-9 0.0 1.8}}

test sample-between "linear between two rows" -body {
    near [sample $ramp 1 1.25e-9] 0.45 1e-12
} -result 1

test sample-past-end "a time past the record fails" -body {
    sample $ramp 1 6e-9
} -returnCodes error -match glob -result "*past the end*"

test edge-rising "rising edge at half the supply" -body {
    near [edge $ramp 1 1.8 0 1] 1.5e-9 1e-15
} -result 1

test edge-falling "falling edge of the same column comes later" -body {
    near [edge $ramp 1 1.8 0 -1] 3.5e-9 1e-15
} -result 1

test edge-other-column "the complementary column falls where the first rises" -body {
    near [edge $ramp 2 1.8 0 -1] 1.5e-9 1e-15
} -result 1

test edge-after "an edge before the start time is skipped" -body {
    edge $ramp 1 1.8 2e-9 1
} -returnCodes error -match glob -result "no edge*"

# LOOP FIT
# A loop T0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), written as magnitude and continuous phase in degrees.
proc synthetic_loop {t0 pole1 pole2 zero} {
    set rows {}
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set magnitude [expr {$t0 * sqrt(1.0 + ($f / $zero) ** 2) / sqrt((1.0 + ($f / $pole1) ** 2) * (1.0 + ($f / $pole2) ** 2))}]
        set degrees [expr {(-atan($f / $pole1) - atan($f / $pole2) + atan($f / $zero)) * 180.0 / 3.141592653589793}]
        lappend rows [list $f $magnitude $degrees]
    }
    return $rows
}

test loop-low-frequency "gain and dominant pole from a first point close to the pole" -body {
    lassign [low_frequency [synthetic_loop 1000.0 1e4 60e6 150e6]] t0 pole1
    list [near $t0 1000.0 1e-6] [near $pole1 1e4 1e-3]
} -result {1 1}

test loop-left-zero "second pole and a left-half-plane zero within 2%" -body {
    lassign [loop_fit [synthetic_loop 1000.0 1e4 60e6 150e6]] t0 pole1 crossover pole2 zero
    list [expr {abs($pole2 / 60e6 - 1.0) < 0.02}] [expr {abs($zero / 150e6 - 1.0) < 0.02}]
} -result {1 1}

test loop-right-zero "a right-half-plane zero comes back negative" -body {
    lassign [loop_fit [synthetic_loop 1000.0 1e4 80e6 -200e6]] t0 pole1 crossover pole2 zero
    list [expr {abs($pole2 / 80e6 - 1.0) < 0.02}] [expr {abs($zero / -200e6 - 1.0) < 0.02}]
} -result {1 1}

test loop-crossover "crossover of a single-pole loop at T0 fp1" -body {
    lassign [loop_fit [synthetic_loop 1000.0 1e4 1e12 1e15]] t0 pole1 crossover
    expr {$crossover >= 1e7 && $crossover < 1.13e7}
} -result 1

test loop-no-crossover "a loop that never falls under one fails" -body {
    loop_fit [synthetic_loop 1e8 1e4 1e13 1e15]
} -returnCodes error -match glob -result "*no crossover*"

# TRANSFER
# Two cycles with the clamp edges at 38 and 78 ns into each. Cycle 0 is dark; cycle 1 holds a
# 0.25 V input. The output at 196 ns is the held difference, gain g and offset q, times -loop_gain.
proc synthetic_transfer {g q loop_gain step} {
    set rows {}
    for {set t 0.0} {$t <= 400e-9} {set t [expr {$t + 0.5e-9}]} {
        set cycle [expr {$t < 200e-9 ? 0 : 1}]
        set local [expr {$t - $cycle * 200e-9}]
        set col [expr {$local < 42e-9 ? 1.1 : 1.1 - $cycle * $step}]
        set shr_e [expr {$local > 2e-9 && $local < 38e-9 ? 1.8 : 0.0}]
        set shs_e [expr {$local > 44e-9 && $local < 78e-9 ? 1.8 : 0.0}]
        set held [expr {$g * (-$cycle * $step) + $q}]
        set out [expr {$local > 100e-9 ? -$loop_gain * $held : 0.0}]
        lappend rows [list $t $col 0.9 $shr_e $shs_e 0.0 [expr {0.9 + $out / 2}] [expr {0.9 - $out / 2}]]
    }
    return $rows
}

test transfer-fit "gain and offset of the sampled difference" -body {
    lassign [transfer_fit [synthetic_transfer 0.99 2e-3 1.998 0.25] 1.8 1.998] g q
    list [near $g 0.99 1e-9] [near $q 2e-3 1e-12]
} -result {1 1}

test transfer-sign "a negative offset keeps its sign" -body {
    lassign [transfer_fit [synthetic_transfer 1.01 -3e-3 1.998 0.25] 1.8 1.998] g q
    list [near $g 1.01 1e-9] [near $q -3e-3 1e-12]
} -result {1 1}

test transfer-small "a second cycle under 50 mV fails" -body {
    transfer_fit [synthetic_transfer 1.0 0.0 2.0 0.02] 1.8 2.0
} -returnCodes error -match glob -result "*less than 50 mV*"

# SLOPE
test steepest-ramp "a 100 V/us ramp among slower ones" -body {
    set rows {}
    foreach {t p} {300e-9 0.0 301e-9 0.01 302e-9 0.11 303e-9 0.13 304e-9 0.14} { lappend rows [list $t $p 0.0] }
    near [steepest $rows 1 2 299e-9 310e-9] 1e8 1.0
} -result 1

test steepest-falling "a falling ramp counts by its size" -body {
    set rows {}
    foreach {t p} {300e-9 0.0 301e-9 -0.05 302e-9 -0.06} { lappend rows [list $t 0.0 [expr {-$p}]] }
    near [steepest $rows 1 2 299e-9 310e-9] 5e7 1.0
} -result 1

test steepest-window "no rows in the window fails" -body {
    steepest {{0 0 0} {1e-9 1 0}} 1 2 5e-9 6e-9
} -returnCodes error -match glob -result "no slope*"

# AGREEMENT
# p_amp rises through 0.9 V at 300.2 ns, so the outputs are read at 380.2 ns.
proc synthetic_pins {} {
    set rows {}
    foreach t {0 100e-9 200e-9 300.0e-9 300.4e-9 380.0e-9 380.4e-9 400e-9} {
        set amp [expr {$t >= 300.4e-9 ? 1.8 : 0.0}]
        set row [list $t]
        for {set k 1} {$k < 13} {incr k} { lappend row 0.0 }
        lappend row $amp [expr {$t > 300e-9 ? 1.4 : 0.9}] [expr {$t > 300e-9 ? 0.4 : 0.9}]
        lappend rows $row
    }
    return $rows
}

test agreement-above "the model 1.5 mV above the transistors" -body {
    set record {{0 0.9 0.9} {380.2e-9 1.4015 0.4} {400e-9 1.4015 0.4}}
    lassign [agreement [synthetic_pins] $record 1.8] transistor model error
    list [near $transistor 1.0 1e-12] [near $error 1.5 1e-9]
} -result {1 1}

test agreement-below "the model 1.5 mV below reads the same error" -body {
    set record {{0 0.9 0.9} {380.2e-9 1.3985 0.4} {400e-9 1.3985 0.4}}
    lassign [agreement [synthetic_pins] $record 1.8] transistor model error
    near $error 1.5 1e-9
} -result 1

test agreement-read-time "the read comes 80 ns after the amplify edge, not at its end" -body {
    set record {{0 0.9 0.9} {380.2e-9 1.4 0.4} {390e-9 1.5 0.4} {400e-9 1.5 0.4}}
    lassign [agreement [synthetic_pins] $record 1.8] transistor model error
    near $error 0.0 1e-9
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
