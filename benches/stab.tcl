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

# ----------------------------------------------------------------------------
# Loop broken at the OTA input
# ----------------------------------------------------------------------------
# The sparse solver keeps the pivot order it chose at the lowest frequency,
# which at slow_cold turned the sweep into noise above 3 kHz. A larger
# relative pivot threshold keeps it well conditioned.
proc loop_deck {sizing} {
    global includes coreText
    set elements [loop::elements $coreText $sizing INP]
    return [subst -nocommands {* averaged current loop, broken at the OTA input
$includes
VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
$elements
RO0 O0 P 100
RO1 O1 P 100
RO2 O2 P 100
RO3 O3 P 100
VP P 0 0.5
LBRK A INP 1e9
CBRK INP INJ 1
VINJ INJ 0 dc 0 ac 1
.options pivrel=0.1
.control
op
let va = v(A)
echo "va_v = \$&va"
ac dec 40 0.1 100meg
let loop = -v(A) / v(INP)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end}]
}

if {[catch {
    set sizing [loop::sizing $folder parts $includes $coreText $code]
    set found [spice::run $folder loop [loop_deck $sizing] {va_v}]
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
