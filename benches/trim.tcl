#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl    Trim search on the core's own comparator
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core trim} {
    source [file join $root scripts $script.tcl]
}

spice::require trim.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_DVDD}

if {[catch {
    set found [core::search $env(SIGNOFF_DIR) ".include $env(SIGNOFF_HEADER)" \
        $env(SIGNOFF_NETLIST) $env(SIGNOFF_DVDD)]
    set figures [trim::figures $found 10.0]
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

dict with figures {}
puts "code = $code"
puts [format "iout_ua = %.5g" $iout_ua]
puts [format "iout_error_pct = %.4g" $iout_error_pct]
puts [format "step_pct = %.4g" $step_pct]
puts [format "half_lsb = %.4g" $half_lsb]
