# ============================================================================
# test_loop.tcl    Averaged-loop deck pieces
# ============================================================================

source [file join [file dirname [info script]] .. scripts loop.tcl]

set coreText {.subckt etamir_core AVDD VSS
XCB A VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4
CWA   A     VSS 40f
CWGL  GL    VSS 60f
.ends etamir_core
}

check "a core element keeps its value on new nodes" {
    expect_equal [loop::core_element $coreText CWGL GL 0] "CWGL GL 0 60f"
    expect_equal [loop::core_element $coreText XCB A 0] \
        "XCB A 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4"
}

check "a missing core element fails" {
    expect_error "*no element CWX*" {loop::core_element $coreText CWX A 0}
}

# Kit MIM at the nominal corner: 2 fF/um^2 (w + 0.15)(l + 0.15)
check "MIM side for 1.8 pF beside four 35.2 um plates" {
    set cb [expr {4 * 2e-15 * 35.35 * 35.35}]
    set line [loop::core_element $coreText XCB A 0]
    expect_near [loop::mim_side $line $cb 1.8e-12] [expr {sqrt(900.0) - 0.15}] 0.01
}

check "MIM side follows the plate count" {
    set cb [expr {2e-15 * 35.35 * 35.35}]
    set line "XCB A 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2"
    expect_near [loop::mim_side $line $cb 2.5e-12] 35.2 0.01
}

check "a CB line without a size, or a capacitance out of range, fails" {
    expect_error "*has no w*" {loop::mim_side "XCB A 0 cap l=35.2" 10e-12 1e-12}
    expect_error "*not a positive number*" {loop::mim_side "XCB A 0 cap w=35.2 l=35.2" 10e-12 0}
    expect_error "*needs a side*" {loop::mim_side "XCB A 0 cap w=35.2 l=35.2" 2.5e-12 1e-9}
}

check "an element is replaced once, and only once" {
    set fixture "VAVDD AVDD 0 pwl(0 0 1n 1.8)\nVDVDD DVDD 0 1.8\n"
    set replaced [loop::replace_element $fixture VAVDD "VAVDD AVDD 0 sin({vdd} 0.05 1e7)"]
    expect_equal $replaced "VAVDD AVDD 0 sin({vdd} 0.05 1e7)\nVDVDD DVDD 0 1.8\n"
    expect_error "*0 elements*" {loop::replace_element $fixture VX "VX X 0 1"}
    expect_error "*2 elements*" {loop::replace_element "$fixture$fixture" VDVDD "VDVDD DVDD 0 1"}
}

check "the averaged loop closes on the node given" {
    set sizing [dict create side 30.0 length 55.5]
    set closed [loop::elements $coreText $sizing A]
    if {![regexp -line {^XOTA AVDD 0 A VREF GL EN ENB etamir_ota$} $closed]} {
        error "closed loop does not feed A to the amplifier: $closed"
    }
    if {![regexp -line {^XR A 0 0 sky130_fd_pr__res_high_po w=1 l=55.500$} $closed]} {
        error "averaged resistor missing: $closed"
    }
    set broken [loop::elements $coreText $sizing INP]
    if {![regexp -line {^XOTA AVDD 0 INP VREF} $broken]} {
        error "broken loop does not feed INP: $broken"
    }
}
