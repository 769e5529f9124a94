package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file mkdir $work

# BUILD
if {[catch {exec iverilog -g2012 -I [file join $root model] -o [file join $work model_tb.vvp] \
        [file join $root model wrac.sv] [file join $root tests model_tb.sv] 2>@1} message]} {
    puts stderr "iverilog: $message"
    exit 1
}

# Runs one case and returns its exit status and output.
proc run_case {name params args} {
    global work
    set status [catch {exec vvp -n [file join $work model_tb.vvp] +case=$name +wrac_params=$params {*}$args 2>@1} output]
    return [list $status $output]
}

# GOOD PARAMETERS
foreach {name params plusargs} {
    ideal ideal.txt {}
    finite_gain finite_gain.txt {}
    slew slew.txt {}
    enable ideal.txt {}
    supply supply.txt {}
    clamp_edge ideal.txt {}
    sample_plus sample_plus.txt {}
    sample_minus sample_minus.txt {}
    supply_cm supply_cm.txt {}
    cm_step cm_step.txt {}
    zero_left zero_left.txt {}
    zero_right zero_right.txt {}
    in_cap in_cap.txt {}
    noise_banks noise_banks.txt {+wrac_noise=1 +wrac_seed=7}
    noise_ota noise_ota.txt {+wrac_noise=1 +wrac_seed=11}
} {
    test model-$name "model case $name" -body {
        lassign [run_case $name [file join $cases $params] {*}$plusargs] status output
        if {$status != 0 || ![string match "*case $name passed*" $output]} { return $output }
        return ok
    } -result ok
}

# BAD PARAMETER FILES
# Each must stop the model with its own message before the run starts.
foreach {params message} {
    no_such_file.txt "cannot open parameter file"
    garbled_value.txt "garbled line"
    extra_word.txt "garbled line"
    cut_short.txt "garbled line"
    missing_name.txt "cm_tau missing"
    unknown_name.txt "unknown parameter tail_current"
    repeated_name.txt "a0 given twice"
} {
    test model-bad-[file rootname $params] "model stops on $params" -body {
        lassign [run_case ideal [file join $cases $params]] status output
        if {$status == 0} { return "ran to the end: $output" }
        if {![string match "*$message*" $output]} { return "stopped without '$message': $output" }
        return stopped
    } -result stopped
}

# A failed check inside the testbench must fail the run too.
test model-check-fails "a wrong expectation fails the case" -body {
    lassign [run_case finite_gain [file join $cases ideal.txt]] status output
    expr {$status != 0 && [string match "*checks failed*" $output]}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
