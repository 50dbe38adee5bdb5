#!/usr/bin/env tclsh
# ============================================================================
# stab.tcl    Current-loop phase margin with the averaged resistor
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice waveform loopgain averaged loop} {
    source [file join $root scripts $script.tcl]
}

spice::require stab.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CODE}
set folder $env(SIGNOFF_DIR)
set code $env(SIGNOFF_CODE)
set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"

set coreText [spice::file_text [file join $root cells etamir_core.spice]]

if {[catch {
    set sizing [loop::sizing $folder parts $includes $coreText $code]
    set found [spice::run $folder loop [loop::broken_deck $includes $coreText $sizing] {va_v}]
    set columns [waveform::read [file join $folder loop.txt]]
    lassign [loopgain::margin {*}[dict values $columns]] crossover margin
} message]} {
    puts stderr "stab.tcl: $message"
    exit 1
}

# The switched node holds for half a period, a delay of about 180 fc / f
set held [expr {$margin - 180.0 * $crossover / $loop::clock}]
puts [format "cs_pf = %.4f" [expr {[dict get $sizing cs] * 1e12}]]
puts [format "r_avg_kohm = %.3f" [expr {[dict get $sizing resistance] * 1e-3}]]
puts [format "c_extra_pf = %.4f" [expr {[dict get $sizing extra] * 1e12}]]
puts [format "node_a_v = %.4f" [dict get $found va_v]]
puts [format "crossover_khz = %.1f" [expr {$crossover * 1e-3}]]
puts [format "averaged_margin_deg = %.2f" $margin]
puts [format "phase_margin_deg = %.2f" $held]
