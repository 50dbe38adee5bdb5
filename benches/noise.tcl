#!/usr/bin/env tclsh
# ============================================================================
# noise.tcl    Output current noise of the averaged loop, an estimate
# ============================================================================

namespace eval noise {}

set noise::root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged loop} {
    source [file join $noise::root scripts $script.tcl]
}

# ngspice has no periodic noise analysis, so this is a .noise run of the
# averaged loop. A switched-capacitor resistor makes about the thermal noise
# of the resistor it replaces, 4kT / R_eq at frequencies well below the
# clock, so the kit resistor that stands in for the banks carries their
# noise too. That is the main assumption of the estimate. Noise folded down
# from around the 20 MHz clock is left out.
set noise::sense   100
set noise::points  20
set noise::start   1e3
set noise::stop    1e6
set noise::spots   {1k 1e3 10k 1e4 100k 1e5}

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
# Each output runs into 0.5 V through a noiseless sense resistor, so the
# voltage noise across it over its value is the output's current noise. A
# noisy 100 Ohm would add 13 pA/sqrt(Hz) of its own.
proc noise::loads {outputs vout} {
    set lines {}
    foreach out $outputs {
        lappend lines "RS$out O$out P$out $noise::sense noisy=0" "VO$out P$out 0 $vout"
    }
    lappend lines "VNIN NIN 0 dc 0 ac 1" "RNIN NIN 0 1k noisy=0"
    return [join $lines "\n"]
}

# Control lines for one .noise run per output. The noise command needs an
# input source with an AC value, or ngspice skips the analysis without a
# message. VNIN serves, because no input-referred figure is read. Each run
# adds a spectrum plot and an integrated plot, numbered after op1.
# standin names the resistor whose share of the first output's integrated
# noise is printed.
proc noise::control {outputs standin} {
    set lines {}
    set plot 0
    foreach out $outputs {
        lappend lines "noise v(O$out,P$out) VNIN dec $noise::points $noise::start $noise::stop 1"
        incr plot 2
        lappend lines "setplot noise$plot" \
            "let rms$out = onoise_total / $noise::sense" \
            "echo \"rms$out = \$&rms$out\""
        if {$out eq [lindex $outputs 0]} {
            set parts {}
            foreach piece {rbody rhead} {
                lappend parts "onoise_total_r.$standin.$piece^2"
            }
            lappend lines "let share = 100 * ([join $parts { + }]) / onoise_total^2" \
                "echo \"share = \$&share\""
        }
        lappend lines "setplot noise[expr {$plot - 1}]"
        foreach {label frequency} $noise::spots {
            set index [noise::index $frequency]
            lappend lines "let d${out}_$label = onoise_spectrum\[$index\] / $noise::sense" \
                "let f${out}_$label = frequency\[$index\]" \
                "echo \"d${out}_$label = \$&d${out}_$label\"" \
                "echo \"f${out}_$label = \$&f${out}_$label\""
        }
    }
    return [join $lines "\n"]
}

# Index of a frequency on the logarithmic sweep
proc noise::index {frequency} {
    set steps [expr {$noise::points * log10($frequency / $noise::start)}]
    if {$frequency < $noise::start || $frequency > $noise::stop
            || abs($steps - round($steps)) > 1e-6} {
        error "$frequency Hz is not a point of the sweep"
    }
    return [expr {round($steps)}]
}

# Names the deck echoes for the given outputs
proc noise::wanted {outputs} {
    set names {share}
    foreach out $outputs {
        lappend names rms$out
        foreach {label frequency} $noise::spots {
            lappend names d${out}_$label f${out}_$label
        }
    }
    return $names
}

# Figures of the outputs from what the deck echoed: densities in
# pA/sqrt(Hz), the integrated noise in nA rms and the stand-in's share in
# percent. Every spot must lie on its frequency. The stand-in must make
# noise, because the kit's other copy of the poly resistor models
# (libs.ref) marks them silent.
proc noise::figures {found outputs} {
    set share [dict get $found share]
    if {$share <= 0} {
        error "the averaged resistor makes no noise in .noise ($share%)"
    }
    set figures [list standin_share_pct $share]
    foreach out $outputs {
        foreach {label frequency} $noise::spots {
            set read [dict get $found f${out}_$label]
            if {abs($read - $frequency) > 1e-6 * $frequency} {
                error "output $out: the $label point lies at $read Hz"
            }
            set density [dict get $found d${out}_$label]
            if {$density <= 0} {
                error "output $out: noise density $density at $label"
            }
            lappend figures noise_${label}_pa [expr {1e12 * $density}]
        }
        lappend figures noise_1k_1meg_na_rms [expr {1e9 * [dict get $found rms$out]}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Averaged closed loop
# ----------------------------------------------------------------------------
proc noise::deck {includes coreText sizing vout} {
    set outputs {0 1 2 3}
    set elements [loop::elements $coreText $sizing A]
    set loads [noise::loads $outputs $vout]
    set operating "op"
    foreach out $outputs {
        append operating "\nlet idc$out = 1e6 * i(VO$out)\necho \"idc$out = \$&idc$out\""
    }
    append operating "\nlet va = v(A)\necho \"va = \$&va\""
    return "* averaged closed loop, output current noise
$includes
VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
$elements
$loads
.options pivrel=0.1
.control
$operating
[noise::control $outputs xr]
.endc
.end"
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# KLU is left off, because it breaks .noise.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spice::require noise.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set folder $env(SIGNOFF_DIR)
    set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
    set code 64
    if {[info exists env(SIGNOFF_CODE)]} { set code $env(SIGNOFF_CODE) }
    set vout 0.5
    if {[info exists env(SIGNOFF_VOUT)]} { set vout $env(SIGNOFF_VOUT) }
    set outputs {0 1 2 3}

    if {[catch {
        set coreText [spice::file_text [file join $noise::root cells etamir_core.spice]]
        set sizing [loop::sizing $folder parts $includes $coreText $code]
        set wanted [concat {idc0 idc1 idc2 idc3 va} [noise::wanted $outputs]]
        set found [spice::run $folder noise [noise::deck $includes $coreText $sizing $vout] $wanted]
        if {abs([dict get $found va] - 0.5) > 0.01} {
            error "node A sits at [dict get $found va] V, the loop is not closed"
        }
        set figures [noise::figures $found $outputs]
    } message]} {
        puts stderr "noise.tcl: $message"
        exit 1
    }

    puts "code = $code"
    puts [format "r_avg_kohm = %.3f" [expr {[dict get $sizing resistance] * 1e-3}]]
    foreach out $outputs {
        puts [format "iout_dc_ua = %.4f" [dict get $found idc$out]]
    }
    foreach {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
