# ============================================================================
# test_offset_core.tcl    Comparator offset of the core on a stub core
# ============================================================================

source [file join [file dirname [info script]] .. scripts fit.tcl]

set workDir [file join [pwd] build tests offset_core]
file delete -force $workDir
file mkdir $workDir

# ----------------------------------------------------------------------------
# Nodesets from the initial solution
# ----------------------------------------------------------------------------
set solution {Circuit: * pin shift of the comparator offset

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
avdd                                       1.8
xdut.xcg.hold                      1.72814e-08
iout0                                 0.500622
vo0#branch                         1.87768e-11

 Reference value :  0.00000e+00
No. of Data Rows : 193
shift_v = 6.22e-04
}

check "nodesets: every node with its value, branch currents left out" {
    expect_equal [fit::nodesets $solution] \
        ".nodeset v(avdd)=1.8\n.nodeset v(xdut.xcg.hold)=1.72814e-08\n.nodeset v(iout0)=0.500622"
}

check "nodesets: a missing, empty or garbled solution fails" {
    expect_error "*no initial transient solution*" {fit::nodesets "shift_v = 6.22e-04"}
    expect_error "*iout0 reads*" {fit::nodesets [string map {0.500622 nan} $solution]}
    set empty [regsub -all -line {^(avdd|xdut|iout0).*\n} $solution ""]
    expect_error "*no node*" {fit::nodesets $empty}
}

check "bisection: a missing or garbled pin shift fails" {
    expect_error "*pin shift*" {fit::offset_control {}}
    expect_error "*pin shift*" {fit::offset_control 6.22e-04x}
    expect_error "*pin shift*" {fit::offset_control nan}
}

# ----------------------------------------------------------------------------
# Whole measurement on a stub core
# ----------------------------------------------------------------------------
# COMP samples IOUT0 - VREF - stub_offset while STROBE is high and holds
# it. A leak of stub_leak into IOUT0 lifts the pin by 50 kOhm times it
# above the source, and the clock generator is one divider.
set stubRoot [file join $workDir root]
file mkdir [file join $stubRoot cells] [file join $stubRoot benches]
file copy [file join $core::rootDir benches fixture.spice] [file join $stubRoot benches]
write_file [file join $stubRoot cells etamir_core.spice] {.subckt stub_clkgen AVDD VSS PD_N
RUP AVDD HOLD 1meg
RDN HOLD VSS 1meg
.ends stub_clkgen

.subckt etamir_core AVDD DVDD VSS VREF CLK PD_N STROBE HALF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COMP IOUT0 IOUT1 IOUT2 IOUT3
XCG AVDD VSS PD_N stub_clkgen
BLEAK AVDD IOUT0 I = stub_leak
BDEC DEC VSS V = V(IOUT0) - V(VREF) - stub_offset > 0 ? V(DVDD) : 0
SSAM DEC HOLD STROBE VSS sample
.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12
CHOLD HOLD VSS 1p
BCOMP COMP VSS V = V(HOLD) > 0.5 * V(DVDD) ? V(DVDD) : 0
.ends etamir_core
}

proc stub_offset {name offset leak} {
    global workDir stubRoot
    set folder [file join $workDir $name]
    file mkdir $folder
    set root $core::rootDir
    set core::rootDir $stubRoot
    set status [catch {fit::offset $folder \
        ".param vdd=1.8 dvdd=1.8 stub_offset=$offset stub_leak=$leak"} result]
    set core::rootDir $root
    if {$status} {
        error $result
    }
    return $result
}

# The bracket's mean lies within 40 uV of the trip point
check "a 0.3 mV offset reads 0.3 mV" {
    expect_near [stub_offset positive 0.3e-3 0] 0.3e-3 40e-6
}

# A pin 2 mV above the source puts -1 mV outside the bisection's range
# unless the range is centred on the pin's own shift, with its sign
check "a -1 mV offset beside a 2 mV pin shift keeps its sign" {
    expect_near [stub_offset shifted -1e-3 40e-9] -1e-3 40e-6
}

check "a comparator that never switches fails" {
    expect_error "*never switched*" {stub_offset stuck 3e-3 0}
}
