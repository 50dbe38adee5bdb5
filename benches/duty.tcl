#!/usr/bin/env tclsh
# ============================================================================
# duty.tcl    Output shift with CLK duty after a trim at 50%
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core trim} {
    source [file join $root scripts $script.tcl]
}

spice::require duty.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set folder $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)
set header ".include $env(SIGNOFF_HEADER)"

# CLK high time at half swing is width plus 1 ns of edges, in a 50 ns period
proc width_for {duty} {
    return [format %.4gn [expr {$duty * 50.0 - 1.0}]]
}

# Output 0 at the trimmed code and a duty, at the corner's own conditions
proc output_at {code duty} {
    global folder netlist header
    set found [core::settled_outputs $folder duty_[expr {round($duty * 100)}] $header $netlist \
        [list word $code half 1 width [width_for $duty]] 6e-6 1e-6]
    return [dict get $found iout0_ua]
}

if {[catch {
    set conditions "$header\n.temp 27\n.param vdd=1.8 dvdd=1.8"
    set search [trim::figures [core::search $folder $conditions $netlist 1.8] 10.0]
    set code [dict get $search code]
    set reference [output_at $code 0.5]
    set shifts {}
    foreach duty {0.4 0.45 0.55 0.6} {
        set value [output_at $code $duty]
        lappend shifts [expr {100.0 * ($value - $reference) / $reference}]
    }
} message]} {
    puts stderr "duty.tcl: $message"
    exit 1
}

puts "code = $code"
puts [format "iout_ref_ua = %.5g" $reference]
foreach shift $shifts {
    puts [format "shift_pct = %.4g" $shift]
}
