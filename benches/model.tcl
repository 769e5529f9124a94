#!/usr/bin/env tclsh

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches model_measure.tcl]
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
# their place. The header's parameters are repeated after the deck, because ngspice keeps the last
# value of a parameter and every deck sets its own vdd=1.8. Each run prints the supply that its
# vsup source holds, which must be the corner's.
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

proc corner_parameters {} {
    global env
    set channel [open $env(SIGNOFF_HEADER)]
    set parameters {}
    foreach line [split [read $channel] "\n"] {
        if {[string match -nocase ".param *" [string trim $line]]} { lappend parameters [string trim $line] }
    }
    close $channel
    if {![regexp -line -nocase {^\.param\s+vdd\s*=} [join $parameters "\n"]]} {
        fail "$env(SIGNOFF_HEADER) sets no vdd"
    }
    return $parameters
}

proc run_deck {name deck} {
    global root cells dir env
    set lines [inline [file join $root $deck] $cells]
    set body {}
    foreach line [lrange $lines 1 end] {
        lappend body $line
        if {[string tolower [string trim $line]] eq ".control"} {
            lappend body "let run_supply_v = @vsup\[dc\]" "print run_supply_v"
        }
    }
    set text [lindex $lines 0]
    append text "\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append text [join $body "\n"] "\n"
    append text [join [corner_parameters] "\n"] "\n.end\n"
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

    # SUPPLY OF THE RUN
    set supply [figure $figures run_supply_v]
    puts [format "${name}_vdd_v = %.4f" $supply]
    if {abs($supply - $env(SIGNOFF_VDD)) > 1e-6} {
        fail "$deck ran at $supply V, not at the corner's $env(SIGNOFF_VDD) V"
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} { fail "no $key in the printed figures" }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} { fail "$key is not a number: $value" }
    return $value
}

# PARAMETERS FROM THE CHANNEL
set small [run_deck model_params benches/model_params.spice]
set a0 [lindex [low_frequency [read_vectors [file join $dir model_reset_loop.txt] 2]] 0]
set unit_cap [figure $small unit_cap]
set reset_cm [figure $small reset_cm]
set supply_diff [figure $small supply_diff]
set supply_cm [figure $small supply_cm]
set cm_tau [expr {1.0 / (2.0 * $pi * [figure $small cm_unity_hz])}]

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
lassign [transfer_fit $transfer $vdd $loop_gain] sample_gain sample_offset

# Slew rate: the steepest output edge of the second cycle.
set slew [steepest $transfer 6 7 300e-9 330e-9]

# The model adds the banks' kT/C itself, so it takes the OTA's two terms of the noise sum alone.
run_deck model_noise benches/noise.spice
set noise [measure::bench::noise [list [file join $dir noise_parts.txt]]]
set noise_ota [expr {sqrt([dict get $noise held_uv] ** 2 + [dict get $noise amplify_uv] ** 2) * 1e-6}]

# PARAMETER FILE
set parameters [dict create \
    vdd_nom $vdd temp_c $env(SIGNOFF_TEMP) unit_cap $unit_cap a0 $a0 in_cap $in_cap \
    unity_hz $unity pole2_hz $pole2 zero_hz $zero slew $slew cm_tau $cm_tau \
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
lassign [agreement $pins $record $vdd] transistor_v model_v error_mv

puts [format "transistor_out_v = %.6f" $transistor_v]
puts [format "model_out_v = %.6f" $model_v]
puts [format "model_a0_db = %.3f" [expr {20.0 * log10($a0)}]]
puts [format "model_unity_mhz = %.2f" [expr {$unity / 1e6}]]
puts [format "model_pole2_mhz = %.2f" [expr {$pole2 / 1e6}]]
puts [format "model_zero_mhz = %.2f" [expr {$zero / 1e6}]]
puts [format "model_fit_error_deg = %.2f" $fit_error]
puts [format "model_in_cap_ff = %.1f" [expr {$in_cap * 1e15}]]
puts [format "model_slew_v_us = %.1f" [expr {$slew / 1e6}]]
puts [format "model_cm_tau_ns = %.2f" [expr {$cm_tau * 1e9}]]
puts [format "model_sample_gain = %.5f" $sample_gain]
puts [format "model_sample_offset_mv = %.3f" [expr {$sample_offset * 1e3}]]
puts [format "model_noise_ota_uv = %.1f" [expr {$noise_ota * 1e6}]]
puts [format "model_unit_cap_ff = %.1f" [expr {$unit_cap * 1e15}]]
puts [format "model_reset_cm_v = %.4f" $reset_cm]
puts [format "model_supply_diff_db = %.1f" [expr {20.0 * log10($supply_diff)}]]
puts [format "model_supply_cm_db = %.1f" [expr {20.0 * log10($supply_cm)}]]
puts [format "error_mv = %.4f" $error_mv]
