namespace eval measure {}

# DATA FILES

proc measure::fail {message} {
    return -code error -level 2 $message
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} bounded]} {
        return 0
    }
    return $bounded
}

# A table is what ngspice's wrdata writes with wr_singlescale and wr_vecnames set: a line of vector
# names, then one line a point. A complex vector takes two columns (real, imaginary) under its name.
# A time or frequency scale must rise from line to line.
proc measure::read_table {path names} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail "$path: no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path: columns are {$header}, expected {$names}"
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: line $number has [llength $fields] values, expected $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $fields $index]
            if {![finite $value]} {
                fail "$path: line $number: '$value' is not a finite number"
            }
            lset columns $index end+1 [expr {double($value)}]
        }
        if {[lindex $names 0] in {time frequency} && $number > 2
                && [lindex $columns 0 end] <= [lindex $columns 0 end-1]} {
            fail "$path: line $number: the [lindex $names 0] [lindex $fields 0] does not rise"
        }
    }
    return $columns
}

# WAVEFORMS

proc measure::check_scale {times} {
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time <= $previous} {
            fail "the scale does not rise at $time"
        }
        set previous $time
    }
}

proc measure::value_at {times values time} {
    if {[llength $times] < 2} {
        fail "a record of [llength $times] points"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "$time lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set index 1
    while {[lindex $times $index] < $time} {
        incr index
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time of the last crossing of level between start and stop, linear between points, or {} if none.
# Also returns the index of the first point after the crossing.
proc measure::last_crossing {times values level start stop} {
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 < $start} {
            continue
        }
        if {$t0 > $stop} {
            break
        }
        set d0 [expr {[lindex $values [expr {$index - 1}]] - $level}]
        set d1 [expr {[lindex $values $index] - $level}]
        if {($d0 < 0 && $d1 >= 0) || ($d0 > 0 && $d1 <= 0)} {
            set time [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
            if {$time >= $start && $time <= $stop} {
                set found [list $time $index]
            }
        }
    }
    return $found
}

# Trapezoidal mean between start and stop, with both ends interpolated.
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        fail "empty averaging window $start to $stop"
    }
    set previous_time $start
    set previous_value [value_at $times $values $start]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# SETTLING
# The band is 0.1% of the settled value, which is the end of a second run of the same step with the
# amplify phase held on. The held run must match the normal one up to the read instant, and its
# output must have stopped over its last 100 ns. The figure is the last crossing of the band in the
# held run, so it can lie past the read instant.
proc measure::settle_ns {times values step read held_times held_values} {
    check_scale $times
    check_scale $held_times
    set tail 100e-9
    set end [lindex $held_times end]
    if {$end < $read + $tail} {
        fail "the held run ends at $end, less than [expr {$tail * 1e9}] ns after the read instant $read"
    }
    set settled [lindex $held_values end]
    set band [expr {1e-3 * abs($settled)}]
    if {$band == 0} {
        fail "the settled value is zero, so the band is empty"
    }

    # Both runs up to the read instant
    set worst 0.0
    foreach time $times value $values {
        if {$time > $read} {
            break
        }
        if {$time >= [lindex $held_times 0]} {
            set worst [expr {max($worst, abs($value - [value_at $held_times $held_values $time]))}]
        }
    }
    if {[lindex $times end] < $read} {
        fail "the normal run ends at [lindex $times end], before the read instant $read"
    }
    if {$worst > 0.1 * $band} {
        fail "the held run departs from the normal run by [expr {$worst * 1e6}] uV before the read instant"
    }

    # Settled tail
    set error {}
    set moving 0.0
    foreach time $held_times value $held_values {
        lappend error [expr {abs($value - $settled)}]
        if {$time >= $end - $tail} {
            set moving [expr {max($moving, abs($value - $settled))}]
        }
    }
    if {$moving > 0.1 * $band} {
        fail "the output never settles: it still moves [expr {$moving * 1e6}] uV in the last [expr {$tail * 1e9}] ns of the held run"
    }

    set crossing [last_crossing $held_times $error $band $step $end]
    if {$crossing eq {}} {
        fail "no crossing of the 0.1% band after $step"
    }
    return [expr {([lindex $crossing 0] - $step) * 1e9}]
}

# GAIN
# Slope and intercept of the line through two (input, output) points.
proc measure::line {in_a out_a in_b out_b} {
    if {$in_a == $in_b} {
        fail "both points have the input $in_a"
    }
    set slope [expr {($out_b - $out_a) / ($in_b - $in_a)}]
    return [list $slope [expr {$out_a - $slope * $in_a}]]
}

# LOOP GAIN
# Middlebrook's double injection: tv and ti are the voltage and current injection ratios, and the
# loop gain is T = (tv ti - 1) / (tv + ti + 2). Returns its magnitude and its phase in degrees.
proc measure::loop_gain {freqs tv_re tv_im ti_re ti_im} {
    check_scale $freqs
    set magnitude {}
    set phase {}
    set pi [expr {acos(-1)}]
    foreach a $tv_re b $tv_im c $ti_re d $ti_im {
        set num_re [expr {$a * $c - $b * $d - 1}]
        set num_im [expr {$a * $d + $b * $c}]
        set den_re [expr {$a + $c + 2}]
        set den_im [expr {$b + $d}]
        set den_sq [expr {$den_re * $den_re + $den_im * $den_im}]
        if {$den_sq == 0} {
            fail "tv + ti + 2 is zero"
        }
        set t_re [expr {($num_re * $den_re + $num_im * $den_im) / $den_sq}]
        set t_im [expr {($num_im * $den_re - $num_re * $den_im) / $den_sq}]
        lappend magnitude [expr {hypot($t_re, $t_im)}]

        # PHASE UNWRAPPING
        # Each point takes the branch nearest the previous one, from the low-frequency end.
        set raw [expr {atan2($t_im, $t_re)}]
        if {$phase eq {}} {
            set unwrapped $raw
        } else {
            set unwrapped [expr {$raw - 2 * $pi * floor(($raw - $unwrapped) / (2 * $pi) + 0.5)}]
        }
        lappend phase [expr {$unwrapped * 180 / $pi}]
    }
    return [list $magnitude $phase]
}

# Returns the phase margin, the DC gain and the unity-gain frequency.
proc measure::loop_margin {freqs tv_re tv_im ti_re ti_im} {
    lassign [loop_gain $freqs $tv_re $tv_im $ti_re $ti_im] magnitude phase

    set unity {}
    set count [llength $freqs]
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitude [expr {$index - 1}]]
        set m1 [lindex $magnitude $index]
        if {$m0 > 1 && $m1 <= 1} {
            set f0 [lindex $freqs [expr {$index - 1}]]
            set f1 [lindex $freqs $index]
            set unity [expr {$f0 + ($f1 - $f0) * ($m0 - 1) / ($m0 - $m1)}]
            break
        }
    }
    if {$unity eq {}} {
        fail "the loop gain has no unity crossing"
    }

    # A lag is taken in (-360, 0] from the low-frequency phase, and a loop that is positive
    # feedback at low frequency has no margin at all.
    set margin [expr {180 + [value_at $freqs $phase $unity]}]
    if {$margin > 180} {
        set margin [expr {$margin - 360}]
    }
    if {abs([lindex $phase 0]) > 90} {
        set margin -180.0
    }
    set dc_gain [expr {20 * log10([lindex $magnitude 0])}]
    return [list $margin $dc_gain $unity]
}

# SUPPLY TONE
# An error that is linear in the tone is A cos(phase) + B sin(phase) of the tone's phase at the
# reading instant. Two readings at different phases fix A and B, and the amplitude is the error at
# the worst phase.
proc measure::tone_amplitude {phase_a error_a phase_b error_b} {
    set det [expr {sin($phase_b - $phase_a)}]
    if {abs($det) < 1e-6} {
        fail "the two readings are in phase, so the tone's two components are not separable"
    }
    set amp_cos [expr {($error_a * sin($phase_b) - $error_b * sin($phase_a)) / $det}]
    set amp_sin [expr {($error_b * cos($phase_a) - $error_a * cos($phase_b)) / $det}]
    return [expr {hypot($amp_cos, $amp_sin)}]
}

# NOISE
# Sampled kT/C of both banks, referred to the output through CF, with the two .noise integrals.
# Returns the three parts and the total, in uV.
proc measure::noise_sum {kt bank_c feedback_c held amplify} {
    if {$kt <= 0 || $bank_c <= 0 || $feedback_c <= 0 || $held < 0 || $amplify < 0} {
        fail "noise parts must be positive (kT $kt, C $bank_c, CF $feedback_c, $held V, $amplify V)"
    }
    set banks_sq [expr {$kt * 2 * $bank_c / ($feedback_c * $feedback_c)}]
    set total [expr {sqrt($banks_sq + $held * $held + $amplify * $amplify)}]
    return [list [expr {sqrt($banks_sq) * 1e6}] [expr {$held * 1e6}] [expr {$amplify * 1e6}] [expr {$total * 1e6}]]
}

# START-UP
# Settled means the output CM within 5 mV and the supply current within 2% of their means over the
# final window. A loop stuck in its zero-current state settles too, so a start-up that draws under
# 0.5 mA reads 1e6 ns. Returns the start-up time in ns and the idle current in mA.
proc measure::startup {times common current enable window_start window_stop} {
    check_scale $times
    set common_final [average $times $common $window_start $window_stop]
    set current_final [average $times $current $window_start $window_stop]
    set idle_ma [expr {$current_final * 1e3}]
    if {$current_final < 0.5e-3} {
        return [list 1e6 $idle_ma]
    }

    set common_off {}
    set current_off {}
    foreach voltage $common amperes $current {
        lappend common_off [expr {abs($voltage - $common_final)}]
        lappend current_off [expr {abs($amperes - $current_final) / $current_final}]
    }
    set end [lindex $times end]
    set common_crossing [last_crossing $times $common_off 5e-3 $enable $end]
    set current_crossing [last_crossing $times $current_off 0.02 $enable $end]
    if {$common_crossing eq {}} {
        fail "the output CM never crosses its 5 mV band after $enable"
    }
    if {$current_crossing eq {}} {
        fail "the supply current never crosses its 2% band after $enable"
    }
    set settled [expr {max([lindex $common_crossing 0], [lindex $current_crossing 0])}]
    return [list [expr {($settled - $enable) * 1e9}] $idle_ma]
}

# CDS ERRORS
# Full scale is 1 V differential at the output, so an error in volts is 100 times that in %FS.
proc measure::fullscale_error_pct {out gain cds_in} {
    return [expr {abs($out - $gain * $cds_in) * 100}]
}

# Gain error of a small step read against the dark cycle before it, so the offset cancels.
proc measure::small_error_pct {small_out dark_out gain small_in dark_in} {
    set step [expr {$small_in - $dark_in}]
    if {$step == 0 || $gain == 0} {
        fail "no small step to read (step $step V, gain $gain)"
    }
    return [expr {(($small_out - $dark_out) / ($gain * $step) - 1) * 100}]
}

# Largest simulated point between start and stop.
proc measure::peak {times values start stop} {
    set found {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && ($found eq {} || $value > $found)} {
            set found $value
        }
    }
    if {$found eq {}} {
        fail "no point between $start and $stop"
    }
    return $found
}

# Smallest simulated point between start and stop.
proc measure::trough {times values start stop} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [expr {-[peak $times $negated $start $stop]}]
}

# CONVERSION
# One cycle of the channel bench starting at start: the column reset level at 39.5 ns, its signal
# level at 79.5 ns and the output at the ADC edge, 196 ns.
proc measure::conversion {times col out start} {
    return [list [value_at $times $col [expr {$start + 39.5e-9}]] \
        [value_at $times $col [expr {$start + 79.5e-9}]] \
        [value_at $times $out [expr {$start + 196e-9}]]]
}

proc measure::difference {plus minus} {
    set result {}
    foreach a $plus b $minus {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# AC GAIN
# Gain in dB from the complex output and input of one AC point.
proc measure::gain_db {out_re out_im in_re in_im} {
    set input [expr {hypot($in_re, $in_im)}]
    set output [expr {hypot($out_re, $out_im)}]
    if {$input == 0 || $output == 0} {
        fail "no signal (input $input, output $output)"
    }
    return [expr {20 * log10($output / $input)}]
}

# BENCHES
# Each returns its figures as a list of name and value, in the order the deck printed them.
namespace eval measure::bench {}

# The normal run, then the held run.
proc measure::bench::settle {files} {
    lassign [held_pair $files {time vd psup}] times vd psup held_times held_vd
    return [list settle_ns [measure::settle_ns $times $vd 300e-9 396e-9 $held_times $held_vd] \
        power_mw [expr {[measure::average $times $psup 200e-9 400e-9] * 1e3}]]
}

proc measure::bench::settle_fast {files} {
    lassign [held_pair $files {time vd}] times vd held_times held_vd
    return [list settle_ns [measure::settle_ns $times $vd 150e-9 197e-9 $held_times $held_vd]]
}

proc measure::bench::held_pair {files names} {
    if {[llength $files] != 2} {
        measure::fail "[llength $files] files, expected the normal and the held run"
    }
    lassign $files normal held
    return [concat [measure::read_table $normal $names] [measure::read_table $held {time vd}]]
}

proc measure::bench::gain {files} {
    lassign [measure::read_table [single $files] {cds_in out}] cds_in out
    if {[llength $cds_in] != 2} {
        measure::fail "[single $files]: [llength $cds_in] points, expected 2"
    }
    lassign $cds_in in_a in_b
    lassign $out out_a out_b
    lassign [measure::line $in_a $out_a $in_b $out_b] slope intercept
    return [list gain_error_pct [expr {($slope / 2 - 1) * 100}] offset_mv [expr {$intercept * 1e3}]]
}

# Files come in pairs, reset phase then amplify phase, and the DC gain is the reset phase's.
proc measure::bench::loop {files} {
    if {[llength $files] == 0 || [llength $files] % 2} {
        measure::fail "[llength $files] files, expected reset and amplify pairs"
    }
    set figures {}
    foreach {reset amplify} $files {
        lassign [measure::loop_margin {*}[measure::read_table $reset {frequency tv tv ti ti}]] margin dc_gain unity
        lappend figures pm_deg $margin unity_mhz [expr {$unity / 1e6}] dc_gain_db $dc_gain
        lassign [measure::loop_margin {*}[measure::read_table $amplify {frequency tv tv ti ti}]] margin - unity
        lappend figures pm_deg $margin unity_mhz [expr {$unity / 1e6}]
    }
    return $figures
}

proc measure::bench::cmloop {files} {
    if {[llength $files] == 0} {
        measure::fail "no files"
    }
    set figures {}
    foreach path $files {
        lassign [measure::loop_margin {*}[measure::read_table $path {frequency tv tv ti ti}]] margin - unity
        lappend figures cm_pm_deg $margin cm_crossover_mhz [expr {$unity / 1e6}]
    }
    return $figures
}

# One row a reading, two readings a gain.
proc measure::bench::psrr {files} {
    set path [single $files]
    lassign [measure::read_table $path {cycle phase drift tone}] cycles phases drifts tones
    if {[llength $cycles] == 0 || [llength $cycles] % 2} {
        measure::fail "$path: [llength $cycles] readings, expected pairs"
    }
    set figures {}
    for {set first 0} {$first < [llength $cycles]} {incr first 2} {
        lassign [lrange $phases $first $first+1] phase_a phase_b
        lassign [lrange $drifts $first $first+1] error_a error_b
        set tone [lindex $tones $first]
        if {$tone <= 0} {
            measure::fail "$path: tone amplitude $tone"
        }
        set worst [measure::tone_amplitude $phase_a $error_a $phase_b $error_b]
        if {$worst == 0} {
            measure::fail "$path: no error at the tone"
        }
        lappend figures err_a $error_a err_b $error_b psrr_db [expr {20 * log10($tone / $worst)}]
    }
    return $figures
}

# The capacitances are the deck's readings at the corner: a bank and CF as the summing island sees
# them, and the island's own strays at the OTA input and behind p_top, which the deck has already
# put into the held term.
proc measure::bench::noise {files} {
    set path [single $files]
    set columns [measure::read_table $path {kt bank_c feedback_c input_c top_c held_v amplify_v}]
    if {[llength [lindex $columns 0]] != 1} {
        measure::fail "$path: [llength [lindex $columns 0]] rows, expected 1"
    }
    lassign [concat {*}$columns] kt bank_c feedback_c input_c top_c held amplify
    if {$input_c <= 0 || $top_c <= 0} {
        measure::fail "$path: island strays $input_c F and $top_c F, expected positive values"
    }
    lassign [measure::noise_sum $kt $bank_c $feedback_c $held $amplify] banks held_uv amplify_uv total
    return [list bank_pf [expr {$bank_c * 1e12}] feedback_pf [expr {$feedback_c * 1e12}] \
        input_pf [expr {$input_c * 1e12}] top_pf [expr {$top_c * 1e12}] \
        banks_uv $banks held_uv $held_uv amplify_uv $amplify_uv noise_uv $total]
}

# The first file is the start from en rising, the second the supply ramp. The reference keeps
# sourcing while en is low, so the iref pin is read 5 ns before en rises, where it must stay near ground.
proc measure::bench::startup {files} {
    if {[llength $files] != 2} {
        measure::fail "[llength $files] files, expected the enable and the ramp case"
    }
    set figures {}
    foreach path $files case {enable ramp} {
        lassign [measure::read_table $path {time vc isup iref}] times common current iref
        lassign [measure::startup $times $common $current 50e-9 1.3e-6 1.5e-6] startup_ns idle_ma
        lappend figures idle_ma $idle_ma
        if {$case eq "enable"} {
            lappend figures iref_off_v [measure::value_at $times $iref 45e-9]
        }
        lappend figures startup_ns $startup_ns
    }
    return $figures
}

# One row a cycle: the output CM against vcm (0.9 V) and the full-scale error.
proc measure::bench::cmsweep {files} {
    lassign [measure::read_table [single $files] {cycle gain cds_in out out_cm}] - gains inputs outputs commons
    set figures {}
    foreach gain $gains cds_in $inputs out $outputs out_cm $commons {
        lappend figures vocm_err_mv [expr {abs($out_cm - 0.9) * 1e3}] \
            fs_err_pct [measure::fullscale_error_pct $out $gain $cds_in]
    }
    return $figures
}

proc measure::bench::func {files} {
    lassign [measure::read_table [single $files] {cycle gain cds_in out}] - gains inputs outputs
    set figures {}
    foreach gain $gains cds_in $inputs out $outputs {
        lappend figures err_pct_fs [measure::fullscale_error_pct $out $gain $cds_in]
    }
    return $figures
}

# One row a case: a full-scale cycle, then the dark cycle and the small step that follows it.
proc measure::bench::cds_small {files} {
    set names {case gain full_in full_out dark_in dark_out small_in small_out}
    set columns [lrange [measure::read_table [single $files] $names] 1 end]
    set figures {}
    foreach gain [lindex $columns 0] full_in [lindex $columns 1] full_out [lindex $columns 2] \
        dark_in [lindex $columns 3] dark_out [lindex $columns 4] small_in [lindex $columns 5] \
        small_out [lindex $columns 6] {
        lappend figures small_in_mv [expr {($small_in - $dark_in) * 1e3}] \
            small_err_pct [measure::small_error_pct $small_out $dark_out $gain $small_in $dark_in] \
            fs_err_pct [measure::fullscale_error_pct $full_out $gain $full_in]
    }
    return $figures
}

# Each column is one gate-to-terminal voltage of a boosted switch, read over the full-scale and
# the dark cycle. The oxide sees the magnitude, so a negative excursion counts as much as a positive one.
proc measure::bench::gate_stress {files} {
    set names {time gate_col_r gate_bank_r gate_col_s gate_bank_s gate_bar_r gate_bar_s}
    set columns [measure::read_table [single $files] $names]
    set times [lindex $columns 0]
    measure::check_scale $times
    set figures {}
    foreach values [lrange $columns 1 end] {
        set high [measure::peak $times $values 200e-9 600e-9]
        set low [measure::trough $times $values 200e-9 600e-9]
        lappend figures vg_max [expr {max(abs($high), abs($low))}]
    }
    return $figures
}

# Stage-1 gain from the input to o1, stage-2 gain from o1 to the output, at one frequency.
proc measure::bench::stage1_gain {files} {
    set path [single $files]
    set columns [measure::read_table $path {frequency in_diff in_diff o1_diff o1_diff out_diff out_diff}]
    if {[llength [lindex $columns 0]] != 1} {
        measure::fail "$path: [llength [lindex $columns 0]] rows, expected 1"
    }
    lassign [concat {*}$columns] - in_re in_im o1_re o1_im out_re out_im
    return [list stage1_db [measure::gain_db $o1_re $o1_im $in_re $in_im] \
        stage2_db [measure::gain_db $out_re $out_im $o1_re $o1_im]]
}

# The first file is mid-swing, each further one a full-scale swing, whose droop is the gain it
# loses against mid-swing.
proc measure::bench::out_swing {files} {
    if {[llength $files] < 2} {
        measure::fail "[llength $files] files, expected mid-swing and at least one full-scale swing"
    }
    set gains {}
    foreach path $files {
        set columns [measure::read_table $path {frequency in_diff in_diff out_diff out_diff}]
        if {[llength [lindex $columns 0]] != 1} {
            measure::fail "$path: [llength [lindex $columns 0]] rows, expected 1"
        }
        lassign [concat {*}$columns] - in_re in_im out_re out_im
        lappend gains [measure::gain_db $out_re $out_im $in_re $in_im]
    }
    set mid [lindex $gains 0]
    set figures [list a2_mid_db $mid]
    foreach swing [lrange $gains 1 end] {
        lappend figures a2_fs_db $swing a2_droop_db [expr {$mid - $swing}]
    }
    return $figures
}

# Cycle 1 (200 to 400 ns) with en low and the phases running, then the two conversions after en
# rises at 401 ns. The bench reference's own two branches are written apart from the supply current.
proc measure::bench::powerdown {files} {
    set names {time outp outn col ota_inp ota_inn isup ref_branches}
    lassign [measure::read_table [single $files] $names] times outp outn col inp inn isup branches
    measure::check_scale $times

    # OFF STATE
    set supply [measure::average $times $isup 200e-9 400e-9]
    set figures [list off_ref_a [measure::average $times $branches 200e-9 400e-9] off_isup_a $supply \
        off_supply_ua [expr {$supply * 1e6}]]
    lappend figures off_outp_v [measure::average $times $outp 200e-9 400e-9] \
        off_outn_v [measure::average $times $outn 200e-9 400e-9]
    set ripple 0
    foreach side {outp outn} values [list $outp $outn] {
        set low [measure::trough $times $values 200e-9 400e-9]
        set high [measure::peak $times $values 200e-9 400e-9]
        lappend figures off_${side}_min_v $low off_${side}_max_v $high
        set ripple [expr {max($ripple, $high - $low)}]
    }
    lappend figures off_out_ripple_mv [expr {$ripple * 1e3}]
    set inp_max [measure::peak $times $inp 200e-9 400e-9]
    set inn_max [measure::peak $times $inn 200e-9 400e-9]
    lappend figures off_inp_max_v $inp_max off_inn_max_v $inn_max off_input_max_v [expr {max($inp_max, $inn_max)}]

    # FIRST CONVERSIONS
    set vd [measure::difference $outp $outn]
    set wake {}
    foreach conversion {1 2} order {first second} start {400e-9 600e-9} {
        lassign [measure::conversion $times $col $vd $start] reset signal out
        set error [measure::fullscale_error_pct $out 2 [expr {$reset - $signal}]]
        lappend figures col_reset_$conversion $reset col_signal_$conversion $signal out_$conversion $out \
            ${order}_err_pct_fs $error
        if {$wake eq {} && $error <= 2} {
            set wake [expr {($start + 196e-9 - 401e-9) * 1e9}]
        }
    }

    # WAKE-UP
    # From en rising to the ADC edge of the first conversion within the function row's 2 %FS. When
    # neither conversion gets there the figure is left out, so that nothing can read it as met.
    if {$wake eq {}} {
        puts stderr "powerdown: neither conversion after en rises is within 2 %FS, so wake_ns is left out"
    } else {
        lappend figures wake_ns $wake
    }
    return $figures
}

# Dark, full scale, over range, full scale. The memory of the overload is the change of the
# channel's own error (output less gain 2 times the column CDS) between the full-scale cycles,
# because the bench pixel itself settles a few mV differently after the overload.
proc measure::bench::overrange {files} {
    lassign [measure::read_table [single $files] {time outp outn col}] times outp outn col
    measure::check_scale $times
    set vd [measure::difference $outp $outn]

    # OVER-RANGE CYCLE
    lassign [measure::conversion $times $col $vd 400e-9] reset signal out
    set figures [list col_reset_over $reset col_signal_over $signal over_ideal_v [expr {2 * ($reset - $signal)}] \
        over_out_v $out over_outp_v [measure::value_at $times $outp 596e-9] \
        over_outn_v [measure::value_at $times $outn 596e-9]]

    # RECOVERY
    foreach case {before after} start {200e-9 600e-9} {
        lassign [measure::conversion $times $col $vd $start] reset signal out
        lappend figures col_reset_$case $reset col_signal_$case $signal out_$case $out
        set cds($case) [expr {$reset - $signal}]
        set output($case) $out
    }
    foreach case {before after} {
        lappend figures ${case}_err_pct_fs [measure::fullscale_error_pct $output($case) 2 $cds($case)]
    }
    set error_before [expr {$output(before) - 2 * $cds(before)}]
    set error_after [expr {$output(after) - 2 * $cds(after)}]
    lappend figures memory_mv [expr {($error_after - $error_before) * 1e3}]
    return $figures
}

# Files in run order: nominal, vcm at 0.85 V, vcm at 0.95 V, a supply step in sampling and one in
# amplify. Each output is read at the ADC edge (396 ns) against the nominal run's.
proc measure::bench::supply_vcm {files} {
    if {[llength $files] != 5} {
        measure::fail "[llength $files] files, expected the nominal run, two vcm levels and two supply steps"
    }
    set outputs {}
    set commons {}
    foreach path $files {
        lassign [measure::read_table $path {time vd vc}] times vd vc
        measure::check_scale $times
        lappend outputs [measure::value_at $times $vd 396e-9]
        lappend commons [measure::value_at $times $vc 396e-9]
    }

    set nominal [lindex $outputs 0]
    set figures [list nominal_out_v $nominal nominal_cm_v [lindex $commons 0]]
    foreach case {vcm_low vcm_high} index {1 2} {
        set out [lindex $outputs $index]
        lappend figures ${case}_out_v $out ${case}_cm_v [lindex $commons $index] ${case}_fs_mv [expr {($out - $nominal) * 1e3}]
    }
    foreach case {step_sample step_amp} index {3 4} {
        set out [lindex $outputs $index]
        lappend figures ${case}_out_v $out ${case}_mv [expr {($out - $nominal) * 1e3}]
    }
    return $figures
}

proc measure::bench::single {files} {
    if {[llength $files] != 1} {
        measure::fail "[llength $files] files, expected 1"
    }
    return [lindex $files 0]
}

# DEFAULT FILES
# What each deck writes into its run folder.
set measure::default_files {
    settle      {settle_wave.txt settle_hold.txt}
    settle_fast {settle_wave.txt settle_hold.txt}
    gain        gain_points.txt
    loop        {loop_0_0.txt loop_0_1.txt loop_1_0.txt loop_1_1.txt loop_2_0.txt loop_2_1.txt}
    cmloop      {cmloop_0_0_a.txt cmloop_0_0_b.txt cmloop_0_1_a.txt cmloop_0_1_b.txt
                 cmloop_1_0_a.txt cmloop_1_0_b.txt cmloop_1_1_a.txt cmloop_1_1_b.txt
                 cmloop_2_0_a.txt cmloop_2_0_b.txt cmloop_2_1_a.txt cmloop_2_1_b.txt}
    psrr        psrr_drift.txt
    noise       noise_parts.txt
    startup     {startup_0.txt startup_1.txt}
    cmsweep     cmsweep_cycles.txt
    func        func_cycles.txt
    cds_small   cds_small_cases.txt
    gate_stress gate_stress_wave.txt
    stage1_gain stage1_ac.txt
    out_swing   {out_swing_mid.txt out_swing_1.txt out_swing_-1.txt}
    powerdown   powerdown_wave.txt
    overrange   overrange_wave.txt
    supply_vcm  {supply_vcm_nominal.txt supply_vcm_vcm_low.txt supply_vcm_vcm_high.txt
                 supply_vcm_step_sample.txt supply_vcm_step_amp.txt}
}

# COMMAND LINE
# Every figure is computed before any is printed, so a failed measurement prints none.
proc measure::run {name files} {
    if {![dict exists $measure::default_files $name]} {
        fail "unknown measurement '$name'; known: [dict keys $measure::default_files]"
    }
    if {[llength $files] == 0} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "no files given and SIGNOFF_DIR is not set"
        }
        foreach file [dict get $measure::default_files $name] {
            lappend files [file join $::env(SIGNOFF_DIR) $file]
        }
    }
    set lines {}
    foreach {figure value} [bench::$name $files] {
        if {![finite $value]} {
            fail "$figure is not a finite number ($value)"
        }
        lappend lines [format "%s = %.10e" $figure $value]
    }
    return [join $lines \n]
}

# LOOP GAIN CURVE
# The datasheet's loop plot draws this table, so that the curve and the margin come from one formula.
proc measure::loop_curve {files} {
    set path [bench::single $files]
    set columns [read_table $path {frequency tv tv ti ti}]
    lassign [loop_gain {*}$columns] magnitude phase
    set lines [list "frequency magnitude phase_deg"]
    foreach freq [lindex $columns 0] gain $magnitude degrees $phase {
        if {![finite $gain] || ![finite $degrees]} {
            fail "$path: the loop gain at $freq Hz is not a finite number"
        }
        lappend lines [format "%.10e %.10e %.10e" $freq $gain $degrees]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1} {
        puts stderr "usage: tclsh benches/measure.tcl NAME \[FILE ...\] | loop_curve FILE"
        exit 2
    }
    set name [lindex $::argv 0]
    if {$name eq "loop_curve"} {
        set command [list measure::loop_curve [lrange $::argv 1 end]]
    } else {
        set command [list measure::run $name [lrange $::argv 1 end]]
    }
    if {[catch $command result]} {
        puts stderr "measure $name: $result"
        exit 1
    }
    puts $result
}
