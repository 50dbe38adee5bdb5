#!/usr/bin/env tclsh
# ============================================================================
# stab.tcl    Current-loop phase margin with the averaged resistor
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts loopgain.tcl]

set clock 20e6

spice::require stab.tcl {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CODE}
set folder $env(SIGNOFF_DIR)
set code $env(SIGNOFF_CODE)

set handle [open [file join $root cells etamir_core.spice] r]
set coreText [read $handle]
close $handle

# CB and the wire loads on A and GL exactly as the core places them, on
# the two nodes given
proc core_part {name first second} {
    global coreText
    if {![regexp -line "^$name\\s.*\$" $coreText line]} {
        error "etamir_core.spice has no element $name"
    }
    return [join [lreplace [regexp -all -inline {\S+} $line] 1 2 $first $second]]
}

# ----------------------------------------------------------------------------
# Parts at this corner
# ----------------------------------------------------------------------------
# Cs seen from node A with phi1 closed, CB, and the kit resistor's value at
# two lengths (head and body), all from the corner's models
proc parts_deck {} {
    global env code
    set cb [core_part XCB CBT 0]
    set bits {}
    for {set bit 0} {$bit < 7} {incr bit} {
        append bits "VB$bit B$bit 0 [expr {($code >> $bit) & 1 ? "{dvdd}" : 0}]\n"
    }
    return [subst -nocommands {* parts of the averaged loop
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
VD DVDD 0 {dvdd}
VA A 0 dc 0.5 ac 1
VP1 PHI1 0 {vdd}
VP2 PHI2 0 0
${bits}VH HALF 0 {dvdd}
XSC A 0 DVDD PHI1 PHI2 B0 B1 B2 B3 B4 B5 B6 HALF etamir_scres
VCB CBT 0 dc 0 ac 1
$cb
VR R 0 1
XR1 R R1 0 sky130_fd_pr__res_high_po w=1 l=20
VR1 R1 0 0
XR2 R R2 0 sky130_fd_pr__res_high_po w=1 l=60
VR2 R2 0 0
.control
ac lin 1 1e6 1e6
let cs = abs(i(VA)) / (2 * pi * 1e6)
let cb = abs(i(VCB)) / (2 * pi * 1e6)
echo "cs_f = \$&cs"
echo "cb_f = \$&cb"
op
let r20 = 1 / i(VR1)
let r60 = 1 / i(VR2)
echo "r20_ohm = \$&r20"
echo "r60_ohm = \$&r60"
.endc
.end}]
}

# ----------------------------------------------------------------------------
# Loop broken at the OTA input
# ----------------------------------------------------------------------------
proc loop_deck {length} {
    global env
    set cb [core_part XCB A 0]
    set wireA [core_part CWA A 0]
    set wireGL [core_part CWGL GL 0]
    return [subst -nocommands {* averaged current loop, broken at the OTA input
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VREFS VREFS 0 0.5
RREF VREFS VREF 1k
CREF VREF 0 10p
XOTA AVDD 0 INP VREF GL EN ENB etamir_ota
XMIR AVDD 0 GL A O0 O1 O2 O3 EN ENB etamir_mirror
$cb
$wireA
$wireGL
XR A 0 0 sky130_fd_pr__res_high_po w=1 l=$length
RO0 O0 P 100
RO1 O1 P 100
RO2 O2 P 100
RO3 O3 P 100
VP P 0 0.5
LBRK A INP 1e9
CBRK INP INJ 1
VINJ INJ 0 dc 0 ac 1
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
    set parts [spice::run $folder parts [parts_deck] {cs_f cb_f r20_ohm r60_ohm}]
    dict with parts {}
    set target [expr {1.0 / ($clock * $cb_f * log(1 + $cs_f / $cb_f))}]
    set perMicron [expr {($r60_ohm - $r20_ohm) / 40.0}]
    set length [expr {20 + ($target - $r20_ohm) / $perMicron}]
    if {$length < 1} {
        error "averaged resistor of $target Ohm needs length $length um"
    }
    set found [spice::run $folder loop [loop_deck [format %.3f $length]] {va_v}]
    set columns [waveform::read [file join $folder loop.txt]]
    set names [dict keys $columns]
    lassign [loopgain::margin {*}[lmap name $names {dict get $columns $name}]] \
        crossover margin
} message]} {
    puts stderr "stab.tcl: $message"
    exit 1
}

# The switched node holds for half a period, a delay of about 180 fc / f
set held [expr {$margin - 180.0 * $crossover / $clock}]
puts [format "cs_pf = %.4f" [expr {$cs_f * 1e12}]]
puts [format "r_avg_kohm = %.3f" [expr {$target * 1e-3}]]
puts [format "node_a_v = %.4f" [dict get $found va_v]]
puts [format "crossover_khz = %.1f" [expr {$crossover * 1e-3}]]
puts [format "averaged_margin_deg = %.2f" $margin]
puts [format "phase_margin_deg = %.2f" $held]
