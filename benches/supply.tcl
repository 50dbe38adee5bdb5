#!/usr/bin/env tclsh
# ============================================================================
# supply.tcl    Output ripple for AVDD ripple, 10 kHz to 20 MHz
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice waveform averaged loop ripple} {
    source [file join $root scripts $script.tcl]
}

spice::require supply.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set folder $env(SIGNOFF_DIR)
set header ".include $env(SIGNOFF_HEADER)"
set includes "$header\n.include $env(SIGNOFF_NETLIST)"

# Clocked runs at the frequencies given on the command line, 10 and 20 MHz
# by default. Every run starts settled, and its window is a whole number of
# ripple periods, at least 1 us, after 3 us of clocked settling and one
# period over which the drift is taken. The outputs sit at 1.0 V, where the
# cascodes have the least headroom, unless the row sets vout.
set frequencies [expr {$argc > 0 ? [lindex $argv 0] : {10e6 20e6}}]
set swing 0.1
set settle 3e-6

# With a 1 ns step limit the clocked core's output wandered by 0.8% and sat
# 2.4% low, because the clock generator's edges are not breakpoints.
set limit 0.25n
set code 64
set vout 1.0
if {[info exists env(SIGNOFF_CODE)]} { set code $env(SIGNOFF_CODE) }
if {[info exists env(SIGNOFF_VOUT)]} { set vout $env(SIGNOFF_VOUT) }

set coreFile [file join $root cells etamir_core.spice]
set coreText [spice::file_text $coreFile]
set fixtureText [spice::file_text [file join $root benches fixture.spice]]

# ----------------------------------------------------------------------------
# Averaged closed loop, AC on AVDD
# ----------------------------------------------------------------------------
# EN follows AVDD as the clock generator's inverter drives it, and the
# pivot threshold is raised as in the stability bench.
proc sweep_deck {sizing} {
    global includes coreText vout
    set elements [loop::elements $coreText $sizing A]
    set outputs ""
    set control "op\n"
    set names {}
    for {set out 0} {$out < 4} {incr out} {
        append outputs "RO$out O$out P$out 100\nVO$out P$out 0 $vout\n"
        append control "let idc$out = 1e6 * i(VO$out)\necho \"idc${out}_ua = \$&idc$out\"\n"
        lappend names magnitude$out
    }
    append control "ac dec 20 10e3 2e6\n"
    for {set out 0} {$out < 4} {incr out} {
        append control "let magnitude$out = mag(i(VO$out))\n"
    }
    append control "set wr_singlescale\nset wr_vecnames\nwrdata sweep.txt $names"
    return "* averaged closed loop, AC on AVDD
$includes
VAVDD AVDD 0 dc {vdd} ac 1
VEN EN AVDD 0
VENB ENB 0 0
$elements
$outputs
.options pivrel=0.1
.control
$control
.endc
.end"
}

# ----------------------------------------------------------------------------
# Clocked core with AVDD ripple
# ----------------------------------------------------------------------------
proc rippled_fixture {frequency} {
    global fixtureText swing
    return [loop::replace_element $fixtureText VAVDD \
        "VAVDD AVDD 0 dc {vdd} sin({vdd} [expr {$swing / 2}] $frequency)"]
}

proc transient_window {frequency} {
    set period [expr {1.0 / $frequency}]
    return [expr {$period * ceil(1e-6 / $period - 1e-9)}]
}

set parameters ".param vo=$vout vo0=$vout rload0=100 tclk=$loop::first_edge nclk=0\
width=24n word=$code half=1 ramp=1 tramp=1n"

if {[catch {
    set sizing [loop::sizing $folder parts $includes $coreText $code]

    set found [spice::run $folder sweep [sweep_deck $sizing] {idc0_ua idc1_ua idc2_ua idc3_ua}]
    set columns [waveform::read [file join $folder sweep.txt]]
    set sweepFrequencies [lindex [dict values $columns] 0]
    set results {}
    for {set out 0} {$out < 4} {incr out} {
        lassign [ripple::sweep_worst $sweepFrequencies [dict get $columns magnitude$out] \
            [expr {[dict get $found idc${out}_ua] * 1e-6}] $swing] percent frequency
        lappend results $percent
        puts stderr [format "sweep, output %d: %.3f%% p-p at %.0f kHz" $out $percent [expr {$frequency * 1e-3}]]
    }

    set start {}
    foreach frequency $frequencies {
        set fixture [rippled_fixture $frequency]
        if {$start eq ""} {
            set start [loop::settled_start $folder start $includes $coreFile \
                $parameters $fixture [dict get $sizing length] $sizing]
        }
        set window [transient_window $frequency]
        set drift [ripple::common_period $frequency $loop::clock]
        set stop [expr {$settle + $drift + $window}]
        set name [string map {. p + {}} [format "ripple_%g" $frequency]]
        set control "save i(VO0) i(VO1) i(VO2) i(VO3)\noption klu\ntran 1n $stop 0 $limit\n"
        append control "let iout0 = i(VO0)\nlet iout1 = i(VO1)\nlet iout2 = i(VO2)\nlet iout3 = i(VO3)\n"
        append control "set wr_singlescale\nset wr_vecnames\nwrdata $name.txt iout0 iout1 iout2 iout3\n"
        append control "let done = 1\necho \"done = \$&done\""
        set deck [loop::core_deck "core with [format %g $frequency] Hz AVDD ripple" $includes \
            $coreFile $parameters $fixture $start $control]
        spice::run $folder $name $deck {done}
        set columns [waveform::read [file join $folder $name.txt]]
        set times [lindex [dict values $columns] 0]
        for {set out 0} {$out < 4} {incr out} {
            set percent [ripple::transient $times [dict get $columns iout$out] $drift \
                [expr {$stop - $window}] $stop]
            lappend results $percent
            puts stderr [format "%g Hz, output %d: %.3f%% p-p" $frequency $out $percent]
        }
    }
} message]} {
    puts stderr "supply.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "vout_v = %.2f" $vout]
foreach percent $results {
    puts [format "ripple_pct = %.4f" $percent]
}
