# ============================================================================
# core.tcl    Core decks for command benches, settled starts
# ============================================================================

source [file join [file dirname [info script]] loop.tcl]

namespace eval core {}

set core::clock 20e6

# Fixture settings of a settled core: every output into 0.5 V, code 64 with
# the half unit in, clock running from the start, supplies up
set core::defaults {
    vo 0.5 vo0 0.5 rload0 100 tclk 0 nclk 0 width 24n word 64 half 1
    ramp 1 tramp 1n
}

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
proc core::root {} {
    return [file normalize [file join [file dirname [info script]] ..]]
}
set core::rootDir [core::root]

# .param line of the fixture, defaults overridden by settings
proc core::parameters {settings} {
    set values [dict merge $core::defaults $settings]
    set line ".param"
    dict for {name value} $values {
        append line " $name=$value"
    }
    return $line
}

# One core deck: the lines that bring in models and cells, the fixture at
# the given settings, extra element lines and a control block
proc core::deck {title includes settings extra control} {
    set fixture [file join $core::rootDir benches fixture.spice]
    return "* $title
$includes
.include [file join $core::rootDir cells etamir_core.spice]
[core::parameters $settings]
.include $fixture
$extra
.control
$control
.endc
.end"
}

# The element line of CB in the core, for the averaged loop
proc core::cb_line {} {
    set text [spice::file_text [file join $core::rootDir cells etamir_core.spice]]
    if {![regexp -line {^XCB\s.*$} $text line]} {
        error "etamir_core.spice has no element XCB"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Settled start
# ----------------------------------------------------------------------------
# .ic lines that start a clocked run of the core settled: the operating
# point of the same core with the switched resistor averaged at its DC
# value for the code, half unit and corner. header holds the models and
# conditions (a file, then any lines that override it), netlist is the
# cells file. scale is the clocked output's ratio to the averaged one where
# a fit has measured it: the averaged resistor is divided by it, so that
# the start lies closer to the clocked final.
proc core::settled_start {folder name header netlist settings {scale 1.0}} {
    set values [dict merge $core::defaults $settings]
    set word [dict get $values word]
    set half [dict get $values half]

    set includes "$header\n.include $netlist"
    set parts [spice::run $folder ${name}_parts \
        [averaged::parts_deck $includes [core::cb_line] $word $half] \
        {cs_f cb_f r20_ohm r60_ohm}]
    dict with parts {}
    if {![string is double -strict $scale] || $scale < 0.8 || $scale > 1.25} {
        error "settled start scaled by '$scale'"
    }
    set resistance [expr {[averaged::resistance $cs_f $cb_f $core::clock] / $scale}]
    set length [averaged::length $r20_ohm $r60_ohm $resistance]

    set cells [spice::file_text $netlist]
    set fixture [spice::file_text [file join $core::rootDir benches fixture.spice]]
    return [loop::settled_start $folder ${name}_averaged $header $cells \
        [file join $core::rootDir cells etamir_core.spice] [core::parameters $settings] \
        $fixture $length]
}

# The clock generator's inner edges are not breakpoints. With a 1 ns step
# limit they landed late and moved the output by up to 3% with AVDD, and at
# 0.5 ns the fast_hot output still wandered by 1%, so every clocked run of
# the core that is held to 1% steps at 0.25 ns. KLU solves the same matrix
# about 11% faster than the default sparse solver.
#
# A clocked run of the core from its settled start, for length seconds,
# with each output's mean over the last window. Returns iout0_ua to
# iout3_ua and any figures that more adds to the control block.
proc core::settled_outputs {folder name header netlist settings length window {extra ""} {more ""} {wanted {}} {scale 1.0}} {
    set start [core::settled_start $folder $name $header $netlist $settings $scale]
    set control "save i(VO0) i(VO1) i(VO2) i(VO3) i(VAVDD) i(VDVDD)\noption klu\ntran 0.25n $length 0 0.25n"
    for {set out 0} {$out < 4} {incr out} {
        append control "\nmeas tran mean$out avg i(VO$out) from=[expr {$length - $window}] to=$length"
        append control "\nlet iout${out}_ua = 1e6 * mean$out"
        append control "\necho \"iout${out}_ua = \$&iout${out}_ua\""
    }
    append control "\n$more"
    set deck [core::deck "settled core" "$header\n.include $netlist" $settings \
        "VPD PDNS 0 {dvdd}\nVST STBS 0 0\n$extra\n$start" $control]
    return [spice::run $folder $name $deck [concat {iout0_ua iout1_ua iout2_ua iout3_ua} $wanted]]
}

# The trim search on the core's own comparator from its settled start at
# code 64 with the half unit out. Returns the search's figures.
proc core::search {folder header netlist dvdd} {
    set initial [core::settled_start $folder start $header $netlist \
        {word 64 half 0 vo0 0 rload0 50k}]
    set includes "$header\n.include $netlist\n.include [file join $core::rootDir cells etamir_core.spice]"
    set deck [trim::deck $includes [file join $core::rootDir benches fixture.spice] $dvdd $initial]
    return [spice::run $folder search $deck \
        {trimmed moved iout_ua iout_moved_ua iout_moved_out_ua}]
}
