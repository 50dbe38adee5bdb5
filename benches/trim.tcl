#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl    Trim on the fitted model, code applied to the core
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit} {
    source [file join $root scripts $script.tcl]
}

spice::require trim.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_DVDD}
set folder $env(SIGNOFF_DIR)
set header ".include $env(SIGNOFF_HEADER)"
set netlist $env(SIGNOFF_NETLIST)

if {[catch {
    set fit [fit::trim $folder $header $netlist $env(SIGNOFF_VDD) $env(SIGNOFF_DVDD)]
    set parameters [dict get $fit parameters]
    set search [dict get $fit search]
    set code [dict get $search code]

    # Picked code on the transistors, started with the fit's own ratio.
    # Where the search picks the gain run's code, that run is the same
    # core at the same code, and the model meets it exactly by its fit.
    if {$code == [dict get $fit gain_code]} {
        set trimmed [dict get $fit gain_run]
        set trimmedRun gain
    } else {
        set trimmed [fit::clocked $folder trimmed $header $netlist $code $core::length \
            [dict get $fit scale]]
        set trimmedRun trimmed
    }
    set iout [dict get $trimmed iout0_ua]
    set modelled [dict get $search iout_ua]
    set next [expr {$code < 127 ? $code + 1 : $code - 1}]
    set step [expr {abs([model::current $parameters $next 1] / [model::current $parameters $code 1] - 1.0)}]
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

# Fitted model
puts [fit::report $parameters]
puts "gain_code = [dict get $fit gain_code]"
puts [format "iout_gain_ua = %.6g" [dict get $fit iout_gain_ua]]

# Search on the model
puts "code = $code"
puts "best_code = [dict get $search best_code]"
puts "search_error_codes = [expr {abs([dict get $search search_error_codes])}]"
puts [format "model_iout_ua = %.6g" $modelled]
puts [format "step_pct = %.4g" [expr {100.0 * $step}]]

# Transistors at the picked code
puts stderr "transistors at the picked code from the $trimmedRun run"
puts [format "iout_ua = %.6g" $iout]
puts [format "iout_error_pct = %.4g" [expr {100.0 * ($iout - 10.0) / 10.0}]]
puts [format "model_error_pct = %.4g" [expr {100.0 * ($modelled - $iout) / $iout}]]
