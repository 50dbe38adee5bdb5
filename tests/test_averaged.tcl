# ============================================================================
# test_averaged.tcl    Averaged resistor and clocked starting state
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

check "averaged resistor read from node A and its current" {
    # 0.5 V at 19.8 uA is 25.25 kOhm, not its inverse or double
    expect_near [averaged::read_resistance 0.5 19.8e-6] 25252.525 1e-3
    expect_error "*current reads*" {averaged::read_resistance 0.5 0}
    expect_error "*current reads*" {averaged::read_resistance 0.5 -2e-5}
    expect_error "*voltage reads*" {averaged::read_resistance nan 2e-5}
    expect_error "*current reads*" {averaged::read_resistance 0.5 {}}
}

check "length corrected toward the target, from both sides" {
    # 0.5% high shortens it, 0.5% low lengthens it
    expect_near [averaged::corrected_length 76.0 25000 25125] [expr {76.0 / 1.005}] 1e-9
    expect_near [averaged::corrected_length 76.0 25000 24875] [expr {76.0 / 0.995}] 1e-9
    expect_error "*reads 3e+04 Ohm*" {averaged::corrected_length 76.0 25000 30000}
    expect_error "*actual reads*" {averaged::corrected_length 76.0 25000 x}
    expect_error "*length reads*" {averaged::corrected_length 0 25000 25100}
}

check "the averaged resistor is the core's last element, the array stays" {
    set core ".subckt etamir_core A VSS\nXSC A VSS P etamir_scres\nXCMP A VSS etamir_comparator\nCWA A VSS 40f\n.ends etamir_core\n.subckt other X\n.ends other"
    set lines [split [averaged::with_resistor $core 73.8684] "\n"]
    expect_equal [lindex $lines 1] "XSC A VSS P etamir_scres"
    expect_equal [lindex $lines 3] "CWA A VSS 40f"
    expect_equal [lindex $lines 4] "XAVG A VSS VSS sky130_fd_pr__res_high_po w=1 l=73.868"
    expect_equal [lindex $lines 5] ".ends etamir_core"
    expect_equal [lindex $lines 7] ".ends other"
    expect_error "*0 ends*" {averaged::with_resistor ".subckt other X\n.ends other" 50}
    expect_error "*2 ends*" {averaged::with_resistor "$core\n$core" 50}
    expect_error "*positive*" {averaged::with_resistor $core 0}
}

check "sawtooth low point after a handover" {
    # 10 pF and 1.844 pF about 0.5 V: 2 x 0.5 x 10 / 21.844
    expect_near [averaged::low_point 0.5 10e-12 1.844e-12] 0.457791 1e-6
    # the mean of the low point and the top of the sawtooth is the average
    set low [averaged::low_point 0.5 10e-12 2e-12]
    set high [expr {$low * 12.0 / 10.0}]
    expect_near [expr {($low + $high) / 2}] 0.5 1e-12
    expect_error "*cs*" {averaged::low_point 0.5 10e-12 -1}
    expect_error "*average*" {averaged::low_point x 10e-12 1e-12}
}

check "node voltages become .ic lines, the array and resistor left free" {
    set log "Circuit: x\nin = 2.000000e+00\nv1#branch = -1.0e-03\nxdut.gl = 1.25e+00\nxdut.xota.stage1 = 3.1e-01\nxdut.xsc.n1 = 2.5e-01\nxdut.xavg.rb = 2.5e-01\nxdut.a = 5.0e-01\n"
    set lines [split [averaged::initial_conditions $log xdut.] "\n"]
    expect_equal [llength $lines] 3
    expect_equal [lindex $lines 0] ".ic v(xdut.gl)=1.25e+00"
    expect_equal [lindex $lines 1] ".ic v(xdut.xota.stage1)=3.1e-01"
    expect_equal [lindex $lines 2] ".ic v(xdut.a)=5.0e-01"

    set lines [split [averaged::initial_conditions $log xdut. {xsc xavg} {xdut.a 0.4578}] "\n"]
    expect_equal [lindex $lines 2] ".ic v(xdut.a)=0.4578"
    expect_equal [lindex $lines 0] ".ic v(xdut.gl)=1.25e+00"
    expect_error "*xdut.b is not*" {averaged::initial_conditions $log xdut. {xsc xavg} {xdut.b 0.4}}
    expect_error "*reads 'nan'*" {averaged::initial_conditions "xdut.c = nan\n" xdut.}
}

check "one node of the operating point" {
    set log "avdd = 1.800000e+00\nxdut.a = 4.999635e-01\nxdut.ab = 1.2\n"
    expect_near [averaged::node_value $log xdut.a] 0.4999635 1e-12
    expect_near [averaged::node_value $log avdd] 1.8 1e-12
    expect_error "*no single*" {averaged::node_value $log xdut.gl}
    expect_error "*no single*" {averaged::node_value "$log$log" xdut.a}
    expect_error "*no single*" {averaged::node_value "xdut.a = nan\n" xdut.a}
}

check "a garbled or empty operating point fails" {
    expect_error "*reads*" {averaged::initial_conditions "xdut.gl = nan?\n" xdut.}
    expect_error "*no node*" {averaged::initial_conditions "in = 2.0\n" xdut.}
}

check "node names of the operating point, the array's own left out" {
    set log "avdd = 1.8\nxdut.gl = 1.25e+00\nxdut.xsc.n1 = 2.5e-01\nxdut.xcg.a_out = 1.8\nxdut.a = 5.0e-01\nv1#branch = 1e-3\n"
    expect_equal [averaged::node_names $log xdut. {xsc xavg}] {xdut.gl xdut.xcg.a_out xdut.a}
    expect_equal [averaged::node_names $log xdut. {xsc xcg}] {xdut.gl xdut.a}
    expect_error "*no node*" {averaged::node_names "avdd = 1.8\n" xdut. {}}
}
