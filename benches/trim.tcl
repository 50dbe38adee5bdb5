#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl    Trim search on the core's own comparator
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts spice.tcl]

set bits 7
set nominal 10e-6

spice::require trim.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_DVDD}

set includes [join [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root cells etamir_core.spice]"] "\n"]
set deck [trim::deck $includes [file join $root benches fixture.spice] $bits $env(SIGNOFF_DVDD)]

if {[catch {
    set found [spice::run $env(SIGNOFF_DIR) search $deck {code iout_out_ua iout_ua}]
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

dict with found {}
puts [format "code = %d" [expr {round($code)}]]
puts [format "iout_ua = %.5g" $iout_ua]
puts [format "iout_error_pct = %.4g" [expr {100.0 * ($iout_ua * 1e-6 - $nominal) / $nominal}]]
# the half unit is half a step, so the step is twice its effect
puts [format "step_pct = %.4g" [expr {200.0 * ($iout_ua - $iout_out_ua) / $iout_out_ua}]]
