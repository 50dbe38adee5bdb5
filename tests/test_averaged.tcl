# ============================================================================
# test_averaged.tcl    Averaged resistor and settled starting points
# ============================================================================

source [file join [file dirname [info script]] .. scripts averaged.tcl]

check "DC value of the two banks at the typical need" {
    # 1.844 pF and 10 pF: x = 0.0778, R = (1 - x) / (Cs f) = 25.00 kOhm
    set resistance [averaged::resistance 1.844e-12 10e-12 20e6]
    expect_near $resistance [expr {(1 - 1.844 / (2 * 11.844)) / (1.844e-12 * 20e6)}] 1e-6
    expect_near $resistance 25005 20
}

check "a larger Cs gives a smaller resistor, and a larger CB a larger one" {
    set small [averaged::resistance 1.5e-12 10e-12 20e6]
    set large [averaged::resistance 2.4e-12 10e-12 20e6]
    if {$large >= $small} {
        error "Cs of 2.4 pF gives $large Ohm, not below $small Ohm"
    }
    set wide [averaged::resistance 1.844e-12 20e-12 20e6]
    if {$wide <= [averaged::resistance 1.844e-12 10e-12 20e6]} {
        error "CB of 20 pF does not raise the resistor"
    }
}

check "the pole capacitance lands the averaged pole at f ln(1 + Cs/CB) / 2 pi" {
    set cs 1.844e-12
    set cb 10e-12
    set resistance [averaged::resistance $cs $cb 20e6]
    set extra [averaged::pole_capacitance $cs $cb 20e6 $resistance]
    set pi [expr {acos(-1)}]
    set pole [expr {1.0 / (2 * $pi * $resistance * ($cb + $extra))}]
    expect_near $pole [expr {20e6 * log(1 + $cs / $cb) / (2 * $pi)}] 1.0
    expect_near $extra 1.8e-12 0.3e-12
}

check "resistor length from two measured lengths" {
    # 200 Ohm of heads and 300 Ohm per um
    expect_near [averaged::length 6200 18200 25000] [expr {(25000 - 200) / 300.0}] 1e-9
    expect_error "*needs length*" {averaged::length 6200 18200 100}
    expect_error "*reads*" {averaged::length 6200 6200 25000}
    expect_error "*positive*" {averaged::resistance 0 10e-12 20e6}
}

check "one subcircuit leaves the netlist, the others stay" {
    set text ".subckt etamir_ota A B\nM1 a b\n.ends etamir_ota\n.SUBCKT etamir_scres A VSS\nC1 A VSS 1p\n.ends\n.subckt etamir_mirror X\nR1 x 0 1\n.ends etamir_mirror"
    set stripped [averaged::without_cell $text etamir_scres]
    if {[string match -nocase "*scres*" $stripped] || [string match "*C1 A*" $stripped]} {
        error "etamir_scres is still in '$stripped'"
    }
    foreach kept {"M1 a b" "R1 x 0 1" ".ends etamir_ota" ".ends etamir_mirror"} {
        if {[string first $kept $stripped] < 0} {
            error "'$kept' was removed"
        }
    }
    expect_error "*0 whole definitions*" {averaged::without_cell $text etamir_clkgen}
    expect_error "*not one*" {averaged::without_cell ".subckt etamir_scres A\nC1 A 0 1p\n" etamir_scres}
}

check "node voltages become .ic lines, the switched resistor's own left free" {
    set log "Circuit: x\nin = 2.000000e+00\nv1#branch = -1.0e-03\nxdut.gl = 1.25e+00\nxdut.xota.stage1 = 3.1e-01\nxdut.xsc.xr.n1 = 2.5e-01\nxdut.a = 5.0e-01\n"
    set lines [split [averaged::initial_conditions $log xdut.] "\n"]
    expect_equal [llength $lines] 3
    expect_equal [lindex $lines 0] ".ic v(xdut.gl)=1.25e+00"
    expect_equal [lindex $lines 1] ".ic v(xdut.xota.stage1)=3.1e-01"
    expect_equal [lindex $lines 2] ".ic v(xdut.a)=5.0e-01"
}

check "a garbled or empty operating point fails" {
    expect_error "*reads*" {averaged::initial_conditions "xdut.gl = nan?\n" xdut.}
    expect_error "*no node*" {averaged::initial_conditions "in = 2.0\n" xdut.}
}
