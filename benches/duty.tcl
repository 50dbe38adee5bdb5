#!/usr/bin/env tclsh
# ============================================================================
# duty.tcl    Output shift with CLK duty at the fitted model's code
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {spice averaged core fit} {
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

# Output 0 at the code and a duty, at the corner's own conditions. Clocked
# starts take the fit's ratio of clocked to averaged output.
proc output_at {code duty} {
    global folder netlist header scale
    set found [core::settled_outputs $folder duty_[expr {round($duty * 100)}] $header $netlist \
        [list word $code half 1 width [width_for $duty]] $fit::length "" "" {} $scale]
    return [dict get $found iout0_ua]
}

if {[catch {
    set conditions "$header\n.temp 27\n.param vdd=1.8 dvdd=1.8"
    set fit [fit::trim $folder $conditions $netlist 1.8 1.8]
    set code [dict get $fit search code]
    set scale [dict get $fit scale]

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
puts [format "gain = %.6g" [dict get $fit parameters gain]]
puts [format "iout_ref_ua = %.5g" $reference]
foreach shift $shifts {
    puts [format "shift_pct = %.4g" $shift]
}
