#!/usr/bin/env tclsh

if {[llength $argv] < 2} {
    puts stderr "usage: params_table.tcl RUN_FOLDER CORNER..."
    exit 1
}
set run [lindex $argv 0]
set corners [lrange $argv 1 end]

# NAMES, UNITS AND SCALES
set rows {
    vdd_nom       V      1       "supply"
    temp_c        C      1       "temperature"
    unit_cap      fF     1e15    "bank unit"
    a0            dB     db      "OTA DC gain A0"
    in_cap        fF     1e15    "input stray Cin"
    unity_hz      MHz    1e-6    "OTA unity-gain frequency fu"
    pole2_hz      MHz    1e-6    "second pole fp2"
    zero_hz       MHz    1e-6    "nulling zero fz"
    slew          V/us   1e-6    "slew rate SR"
    cm_tau        ns     1e9     "loop B time constant"
    reset_cm      V      1       "V* in reset"
    sample_gain   {}     1       "sampled-charge gain ks"
    sample_offset mV     1e3     "sampled-charge offset qs"
    noise_ota     uV     1e6     "OTA output noise at gain 2"
    supply_diff   dB     db      "vdd to differential output kd"
    supply_cm     dB     db      "vdd to output CM kc"
}

foreach corner $corners {
    set path [file join $run spec model $corner wrac_params.txt]
    if {[catch {open $path} channel]} {
        puts stderr "params_table: $channel"
        exit 1
    }
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\w+)\s+(\S+)$} $line all name value]} { set value_of($corner,$name) $value }
    }
    close $channel
}

puts "| Parameter | Unit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach {name unit scale label} $rows {
    set cells {}
    foreach corner $corners {
        if {![info exists value_of($corner,$name)]} {
            puts stderr "params_table: no $name for $corner"
            exit 1
        }
        set value $value_of($corner,$name)
        if {$scale eq "db"} {
            lappend cells [format %.1f [expr {20.0 * log10(abs($value))}]]
        } else {
            lappend cells [format %.4g [expr {$value * $scale}]]
        }
    }
    puts "| $label (`$name`) | $unit | [join $cells { | }] |"
}
