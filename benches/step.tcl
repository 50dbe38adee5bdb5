#!/usr/bin/env tclsh
# ============================================================================
# step.tcl    Clocked step response of the current loop
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice waveform averaged loop response} {
    source [file join $root scripts $script.tcl]
}

spice::require step.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set folder $env(SIGNOFF_DIR)
set header ".include $env(SIGNOFF_HEADER)"
set includes "$header\n.include $env(SIGNOFF_NETLIST)"

# The code comes from the command line, else from the row, else mid-scale
set code 64
if {[info exists env(SIGNOFF_CODE)]} { set code $env(SIGNOFF_CODE) }
if {$argc > 0} { set code [lindex $argv 0] }

# VREF rises by 10 mV, 2% of the output, after 5 us of clocked settling.
# Each side of the step is read over 1 us of the period average.
set start 5e-6
set stop 17e-6
set rise 0.01
set window 1e-6
set tolerance 0.02

# With a 1 ns step limit the clocked core's output wandered by 0.8%, because
# the clock generator's edges are not breakpoints.
set limit 0.25n

set coreFile [file join $root cells etamir_core.spice]
set coreText [spice::file_text $coreFile]
set fixtureText [spice::file_text [file join $root benches fixture.spice]]

set parameters ".param vo=0.5 vo0=0.5 rload0=100 tclk=$loop::first_edge nclk=0 width=24n\
word=$code half=1 ramp=1 tramp=1n"

if {[catch {
    set sizing [loop::sizing $folder parts $includes $coreText $code]
    set fixture [loop::replace_element $fixtureText VREFS \
        "VREFS VREFS 0 pwl(0 0.5 $start 0.5 [expr {$start + 1e-9}] [expr {0.5 + $rise}])"]
    set initial [loop::settled_start $folder start $includes $coreFile \
        $parameters $fixture [dict get $sizing length] $sizing]

    set control "save i(VO0)\noption klu\ntran 1n $stop 0 $limit\nlet iout0 = i(VO0)\n"
    append control "set wr_singlescale\nset wr_vecnames\nwrdata step.txt iout0\n"
    append control "let done = 1\necho \"done = \$&done\""
    set deck [loop::core_deck "core with a VREF step" $includes $coreFile $parameters \
        $fixture $initial $control]
    spice::run $folder step $deck {done}

    set columns [waveform::read [file join $folder step.txt]]
    lassign [waveform::period_average [lindex [dict values $columns] 0] [dict get $columns iout0] \
        [expr {1.0 / $loop::clock}] 0] times values
    lassign [response::step $times $values $start $window $window $tolerance] overshoot settle
    set before [waveform::mean $times $values [expr {$start - $window}] $start]
    set after [waveform::mean $times $values [expr {$stop - $window}] $stop]
} message]} {
    puts stderr "step.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "step_pct = %.4f" [expr {100.0 * ($after - $before) / $before}]]
puts [format "overshoot_pct = %.2f" $overshoot]
puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
