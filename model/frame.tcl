#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "frame: $message"
    exit 1
}

if {[llength $argv] < 3} { fail "usage: frame.tcl MODEL_RUNS WORK_FOLDER CORNER..." }
set runs [file normalize [lindex $argv 0]]
set work [file normalize [lindex $argv 1]]
set corners [lrange $argv 2 end]
file mkdir $work
set root [file normalize [file join [file dirname [info script]] ..]]
set seed 1

# BUILD
set binary [file join $work frame_tb.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $binary [file join $root model wrac.sv] [file join $root model frame_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

proc parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s+(\\S+)" $text all value] || ![string is double -strict $value]} {
        fail "no $name in $path"
    }
    return $value
}

# Least-squares line through the sweep of one gain, and its largest residue.
proc fit {points} {
    set n [expr {[llength $points] / 2}]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    set span 0.0
    foreach {x y} $points {
        set residue [expr {abs($y - $slope * $x - $intercept)}]
        if {$residue > $worst} { set worst $residue }
        if {$x > $span} { set span $x }
    }
    return [list $slope $intercept $worst $span]
}

puts "| Corner | Noise | Gain | Gain error (%FS) | INL (%FS) | Offset (mV) | Within 2 %FS |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
    set params [file join $runs spec model $corner wrac_params.txt]
    if {![file readable $params]} { fail "no parameter file for $corner at $params" }
    set supply [parameter $params vdd_nom]
    foreach noise {0 1} {
        set record [file join $work frame_${corner}_$noise.txt]
        if {[catch {exec vvp -n $binary +wrac_params=$params +wrac_noise=$noise +wrac_seed=$seed \
                +vdd=$supply +record=$record 2>@1} message]} {
            fail "model run at $corner: $message"
        }
        set channel [open $record]
        set sweeps [dict create]
        while {[gets $channel line] >= 0} {
            if {[llength $line] != 3} { fail "$record: garbled line: $line" }
            lassign $line gain x y
            dict lappend sweeps $gain $x $y
        }
        close $channel
        if {[dict size $sweeps] != 3} { fail "$record holds [dict size $sweeps] gains, not 3" }

        # Errors in percent of the 1 V differential full scale.
        dict for {gain points} $sweeps {
            lassign [fit $points] slope intercept worst span
            set gain_error [expr {($slope - $gain) * $span * 100.0}]
            set inl [expr {$worst * 100.0}]
            set within [expr {abs($gain_error) <= 2.0 && $inl <= 2.0 ? "yes" : "no"}]
            puts [format "| %s | %s | %s | %.3f | %.4f | %.3f | %s |" $corner [expr {$noise ? "on" : "off"}] \
                $gain $gain_error $inl [expr {$intercept * 1e3}] $within]
        }
    }
}
