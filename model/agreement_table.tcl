#!/usr/bin/env tclsh

if {[llength $argv] < 2} {
    puts stderr "usage: agreement_table.tcl RUN_FOLDER CORNER..."
    exit 1
}
set run [lindex $argv 0]
set corners [lrange $argv 1 end]

# The bench holds the four decks to one supply, so one value is printed, or their range if they differ.
puts "| Corner | Supply, V | Transistors, V | Model, V | error_mv |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set path [file join $run spec model $corner command.log]
    if {[catch {open $path} channel]} {
        puts stderr "agreement_table: $channel"
        exit 1
    }
    set figures [dict create]
    set supplies {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^(\w+) = (\S+)$} $line all name value]} continue
        if {![string is double -strict $value]} {
            puts stderr "agreement_table: $path: $name is not a number"
            exit 1
        }
        dict set figures $name $value
        if {[string match model_*_vdd_v $name]} { lappend supplies $value }
    }
    close $channel
    foreach name {transistor_out_v model_out_v error_mv} {
        if {![dict exists $figures $name]} {
            puts stderr "agreement_table: no $name in $path"
            exit 1
        }
    }
    if {[llength $supplies] != 4} {
        puts stderr "agreement_table: $path holds [llength $supplies] supplies, not 4"
        exit 1
    }
    set supplies [lsort -real $supplies]
    set supply [format %.2f [lindex $supplies 0]]
    if {[lindex $supplies 0] != [lindex $supplies end]} {
        append supply " to " [format %.2f [lindex $supplies end]]
    }
    puts [format "| %s | %s | %.6f | %.6f | %.3f |" $corner $supply [dict get $figures transistor_out_v] \
        [dict get $figures model_out_v] [dict get $figures error_mv]]
}
