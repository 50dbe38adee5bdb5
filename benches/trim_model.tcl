#!/usr/bin/env tclsh
# ============================================================================
# trim_model.tcl    Trim on the fitted model, code applied to the core
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit} {
    source [file join $root scripts $script.tcl]
}

spice::require trim_model.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD}
set folder $env(SIGNOFF_DIR)
set header ".include $env(SIGNOFF_HEADER)"
set netlist $env(SIGNOFF_NETLIST)

# The start is scaled by the fit's clocked-to-averaged ratio, so the run at
# the picked code settles within a microsecond of its window
set trimmedLength 3.5e-6

if {[catch {
    set fit [fit::corner $folder $header $netlist $env(SIGNOFF_VDD) $env(SIGNOFF_DVDD)]
    set parameters [dict get $fit parameters]
    set search [model::search [file join $folder model] $parameters]
    set code [dict get $search code]

    set trimmed [fit::clocked $folder trimmed $header $netlist $code $trimmedLength \
        [dict get $fit scale]]
    set iout [dict get $trimmed iout0_ua]
    set modelled [dict get $search iout_ua]
    set next [expr {$code < 127 ? $code + 1 : $code - 1}]
    set step [expr {abs([model::current $parameters $next 1] / [model::current $parameters $code 1] - 1.0)}]
} message]} {
    puts stderr "trim_model.tcl: $message"
    exit 1
}

# Fitted model
puts [format "gain = %.6g" [dict get $parameters gain]]
puts [format "c_zero_ff = %.5g" [expr {1e15 * [dict get $parameters c_zero]}]]
for {set bit 0} {$bit < 7} {incr bit} {
    puts [format "c_bit${bit}_ff = %.5g" [expr {1e15 * [dict get $parameters c_bit$bit]}]]
}
puts [format "c_half_ff = %.5g" [expr {1e15 * [dict get $parameters c_half]}]]
puts [format "cb_pf = %.5g" [expr {1e12 * [dict get $parameters cb]}]]
puts [format "offset_mv = %.4g" [expr {1e3 * [dict get $parameters offset]}]]
puts [format "tau_us = %.4g" [expr {1e6 * [dict get $parameters tau]}]]
puts [format "delay_us = %.4g" [expr {1e6 * [dict get $parameters delay]}]]
puts [format "ripple_pct = %.4g" [expr {100.0 * [dict get $parameters ripple]}]]
puts [format "filter_us = %.4g" [expr {1e6 * [dict get $parameters filter_tau]}]]
puts [format "iout64_ua = %.6g" [dict get $fit iout64_ua]]

# Search on the model
puts "code = $code"
puts "best_code = [dict get $search best_code]"
puts "search_error_codes = [expr {abs([dict get $search search_error_codes])}]"
puts [format "model_iout_ua = %.6g" $modelled]
puts [format "step_pct = %.4g" [expr {100.0 * $step}]]

# Transistors at the picked code
puts [format "iout_ua = %.6g" $iout]
puts [format "iout_error_pct = %.4g" [expr {100.0 * ($iout - 10.0) / 10.0}]]
puts [format "model_error_pct = %.4g" [expr {100.0 * ($modelled - $iout) / $iout}]]
