#!/usr/bin/env tclsh

set root [pwd]
set cells {wrac_bias wrac_sample wrac_cmff wrac_out}
set pi 3.141592653589793

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set dir $env(SIGNOFF_DIR)
cd $dir

# DECKS
# A bench deck with its includes inlined, the cells dropped and the corner's header and netlist in
# their place.
proc inline {path cells} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    set skip 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$skip} {
            if {$first eq ".ends"} { set skip 0 }
            continue
        }
        if {$first eq ".include"} {
            set target [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            lappend body {*}[inline $target $cells]
        } elseif {$first eq ".subckt" && [lindex $words 1] in $cells} {
            set skip 1
        } elseif {$first ne ".end"} {
            lappend body $line
        }
    }
    return $body
}

proc run_deck {name deck} {
    global root cells dir env
    set lines [inline [file join $root $deck] $cells]
    set text [lindex $lines 0]
    append text "\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text [join [lrange $lines 1 end] "\n"] "\n.end\n"
    set channel [open [file join $dir $name.spice] w]
    puts $channel $text
    close $channel

    if {[catch {exec ngspice -b $name.spice > $name.log 2>@1} message]} {
        fail "ngspice stopped on $deck: $message"
    }
    set channel [open [file join $dir $name.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|failed).*$} $log line]} {
        fail "$deck: $line"
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -line -inline {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} { fail "no $key in the printed figures" }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} { fail "$key is not a number: $value" }
    return $value
}

# WRDATA FILES
# ngspice writes a scale column before each vector. Rows come back as the scale and the vectors.
proc read_vectors {path count} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 * $count} { fail "$path: expected [expr {2 * $count}] columns, found [llength $words]" }
        set row [list [lindex $words 0]]
        foreach {scale value} $words {
            if {![string is double -strict $value]} { fail "$path: not a number: $value" }
            lappend row $value
        }
        lappend rows $row
    }
    close $channel
    if {[llength $rows] < 2} { fail "$path holds no waveform" }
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
    fail "time $time lies past the end of the record"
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
    fail "no edge after $after in column $column"
}

# LOOP FIT
# T(f) = T0 (1 + jf/fz) / ((1 + jf/fp1) (1 + jf/fp2)). fp1 is the -3 dB point, and fp2 and fz are
# searched on a grid for the least error in phase and magnitude within a factor of 4 of crossover.
proc loop_fit {rows} {
    set t0 [lindex $rows 0 1]
    set pole1 {}
    set crossover {}
    foreach row $rows {
        lassign $row f magnitude
        if {$pole1 eq {} && $magnitude < $t0 / sqrt(2.0)} { set pole1 $f }
        if {$crossover eq {} && $magnitude < 1.0} { set crossover $f }
    }
    if {$pole1 eq {} || $crossover eq {}} { fail "the amplify-phase loop has no pole or no crossover" }
    set points {}
    foreach row $rows {
        lassign $row f magnitude degrees
        if {$f >= $crossover / 4.0 && $f <= $crossover * 4.0} { lappend points $f $magnitude $degrees }
    }
    set best {}
    for {set i 0} {$i <= 60} {incr i} {
        set pole2 [expr {$crossover * 0.3 * pow(1000.0, $i / 60.0)}]
        for {set j -61} {$j <= 61} {incr j} {
            if {$j == 0} continue
            if {abs($j) == 61} { set zero [expr {$j > 0 ? 1e15 : -1e15}] } else {
                set zero [expr {($j > 0 ? 1 : -1) * $crossover * 0.3 * pow(1000.0, (abs($j) - 1) / 59.0)}]
            }
            set error 0.0
            foreach {f magnitude degrees} $points {
                set phase [expr {(-atan($f / $pole1) - atan($f / $pole2) + atan($f / $zero)) * 180.0 / 3.141592653589793}]
                set gain [expr {$t0 * sqrt(1.0 + ($f / $zero) ** 2) / sqrt((1.0 + ($f / $pole1) ** 2) * (1.0 + ($f / $pole2) ** 2))}]
                set error [expr {$error + ($phase - $degrees) ** 2 + (20.0 * log10($gain / $magnitude)) ** 2}]
            }
            if {$best eq {} || $error < [lindex $best 0]} { set best [list $error $pole2 $zero] }
        }
    }
    return [list $t0 $pole1 $crossover [lindex $best 1] [lindex $best 2] [expr {sqrt([lindex $best 0] / ([llength $points] / 3))}]]
}

# PARAMETERS FROM THE CHANNEL
set small [run_deck model_params benches/model_params.spice]
set a0 [figure $small open_gain]
set unit_cap [figure $small unit_cap]
set reset_cm [figure $small reset_cm]
set supply_diff [figure $small supply_diff]
set supply_cm [figure $small supply_cm]
set cm_unity [figure $small cm_unity_hz]

lassign [loop_fit [read_vectors [file join $dir model_loop.txt] 2]] loop_t0 pole1 crossover pole2 zero fit_error
set beta [expr {$loop_t0 / $a0}]
set bank [expr {4.0 * $unit_cap}]
set feedback [expr {2.0 * $unit_cap}]
set in_cap [expr {$feedback / $beta - $bank - $feedback}]
set unity [expr {$a0 * $pole1}]

# Transfer: the dark cycle and the half-scale cycle at gain 2, each read at the ADC's sampling edge.
# The sampled difference is the output over the closed-loop gain, against the pins at the clamp edges.
run_deck model_transfer benches/model_transfer.spice
set transfer [read_vectors [file join $dir model_transfer.txt] 7]
set vdd $env(SIGNOFF_VDD)
set loop_gain [expr {2.0 * $a0 * $beta / (1.0 + $a0 * $beta)}]
foreach cycle {0 1} {
    set start [expr {$cycle * 200e-9}]
    set reset_edge [edge $transfer 3 $vdd $start -1]
    set signal_edge [edge $transfer 4 $vdd $start -1]
    set pin($cycle) [expr {([sample $transfer 2 $reset_edge] - [sample $transfer 1 $reset_edge])
                          - ([sample $transfer 2 $signal_edge] - [sample $transfer 1 $signal_edge])}]
    set out_time [expr {$start + 196e-9}]
    set held($cycle) [expr {-([sample $transfer 6 $out_time] - [sample $transfer 7 $out_time]) / $loop_gain}]
}
if {abs($pin(1) - $pin(0)) < 0.05} { fail "the half-scale cycle moved the column by less than 50 mV" }
set sample_gain [expr {($held(1) - $held(0)) / ($pin(1) - $pin(0))}]
set sample_offset [expr {$held(0) - $sample_gain * $pin(0)}]

# Slew rate: the steepest output edge of the half-scale cycle.
set slew 0.0
set previous {}
foreach row $transfer {
    set t [lindex $row 0]
    if {$t > 300e-9 && $t < 330e-9 && $previous ne {}} {
        set rate [expr {abs(([lindex $row 6] - [lindex $row 7]) - ([lindex $previous 6] - [lindex $previous 7]))
                        / ($t - [lindex $previous 0])}]
        if {$rate > $slew} { set slew $rate }
    }
    set previous $row
}

set noise [run_deck model_noise benches/noise.spice]
set noise_ota [expr {sqrt([figure $noise held_uv] ** 2 + [figure $noise amplify_uv] ** 2) * 1e-6}]

# PARAMETER FILE
set parameters [dict create \
    vdd_nom $vdd temp_c $env(SIGNOFF_TEMP) unit_cap $unit_cap a0 $a0 in_cap $in_cap \
    unity_hz $unity pole2_hz $pole2 zero_hz $zero slew $slew cm_tau [expr {1.0 / (2.0 * $pi * $cm_unity)}] \
    reset_cm $reset_cm sample_gain $sample_gain sample_offset $sample_offset noise_ota $noise_ota \
    supply_diff $supply_diff supply_cm $supply_cm]
set channel [open [file join $dir wrac_params.txt] w]
puts $channel "# WRAC model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl"
dict for {key value} $parameters { puts $channel [format "%-14s %.9g" $key $value] }
close $channel

# TRANSISTOR SETTLE DECK
run_deck model_settle benches/settle.spice
set pins [read_vectors [file join $dir settle_pins.txt] 15]

# MODEL ON THE SAME PINS
set channel [open [file join $dir model_stimulus.txt] w]
foreach row $pins {
    set supply [lindex $row 3]
    set line [format "%.6f %.9f %.9f %.9f" [expr {[lindex $row 0] * 1e9}] [lindex $row 1] [lindex $row 2] $supply]
    foreach column {4 5 6 7 8 9 10 11 12 13} {
        append line " " [expr {[lindex $row $column] > $supply / 2.0}]
    }
    puts $channel $line
}
close $channel
if {[catch {exec iverilog -g2012 -o model.vvp [file join $root model/wrac.sv] [file join $root model/replay_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n model.vvp +wrac_params=wrac_params.txt +wrac_noise=0 \
        +stimulus=model_stimulus.txt +record=model_record.txt > model_run.log 2>@1} message]} {
    fail "model run: $message"
}
set record {}
set channel [open [file join $dir model_record.txt]]
while {[gets $channel line] >= 0} {
    lassign $line t p n
    lappend record [list [expr {$t * 1e-9}] $p $n]
}
close $channel

# AGREEMENT
set amplify_edge [edge $pins 13 $vdd 200e-9 1]
set read_time [expr {$amplify_edge + 80e-9}]
set transistor_v [expr {[sample $pins 14 $read_time] - [sample $pins 15 $read_time]}]
set model_v [expr {[sample $record 1 $read_time] - [sample $record 2 $read_time]}]

puts [format "transistor_out_v = %.6f" $transistor_v]
puts [format "model_out_v = %.6f" $model_v]
puts [format "model_a0_db = %.3f" [expr {20.0 * log10($a0)}]]
puts [format "model_unity_mhz = %.2f" [expr {$unity / 1e6}]]
puts [format "model_pole2_mhz = %.2f" [expr {$pole2 / 1e6}]]
puts [format "model_zero_mhz = %.2f" [expr {$zero / 1e6}]]
puts [format "model_fit_error_deg = %.2f" $fit_error]
puts [format "model_in_cap_ff = %.1f" [expr {$in_cap * 1e15}]]
puts [format "model_slew_v_us = %.1f" [expr {$slew / 1e6}]]
puts [format "model_cm_tau_ns = %.2f" [expr {1e9 / (2.0 * $pi * $cm_unity)}]]
puts [format "model_sample_gain = %.5f" $sample_gain]
puts [format "model_sample_offset_mv = %.3f" [expr {$sample_offset * 1e3}]]
puts [format "model_noise_ota_uv = %.1f" [expr {$noise_ota * 1e6}]]
puts [format "error_mv = %.4f" [expr {abs($model_v - $transistor_v) * 1e3}]]
