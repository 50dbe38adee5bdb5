# ============================================================================
# test_noise.tcl    Output current noise against a known resistor
# ============================================================================

source [file join [file dirname [info script]] .. benches noise.tcl]

set noiseDir [file join [pwd] build tests noise]
file mkdir $noiseDir

# A stand-in built like the kit's poly resistor, a head and a body in
# series, from O0 to ground. noisy is 1 or 0 for both pieces.
proc resistor_deck {noisy} {
    return "* noise of a known resistor
.subckt standin a b
rhead a m 1k noisy=$noisy
rbody m b 9k noisy=$noisy
.ends standin
XR O0 0 standin
[noise::loads {0} 0.5]
.control
op
[noise::control {0} xr]
.endc
.end"
}

check "sweep points lie on the decades" {
    expect_equal [noise::index 1e3] 0
    expect_equal [noise::index 1e4] 20
    expect_equal [noise::index 1e5] 40
    expect_error "*not a point*" {noise::index 2e3}
    expect_error "*not a point*" {noise::index 1e7}
}

# 10 kOhm at 27 C makes sqrt(4kT / R) = 1.2874 pA/sqrt(Hz), of which
# 10k / 10.1k flows through the 100 Ohm sense resistor. Over 1 kHz to 1 MHz
# that is 1.2747 pA/sqrt(Hz) times sqrt(999 kHz).
check "a 10 kOhm resistor gives its thermal current noise" {
    set found [spice::run $noiseDir resistor [resistor_deck 1] [noise::wanted {0}]]
    set figures [noise::figures $found {0}]
    set density [expr {sqrt(4 * 1.380649e-23 * 300.15 / 10e3) * 10e3 / 10.1e3}]
    foreach name {noise_1k_pa noise_10k_pa noise_100k_pa} {
        expect_near [dict get $figures $name] [expr {1e12 * $density}] 0.005
    }
    expect_near [dict get $figures noise_1k_1meg_na_rms] [expr {1e9 * $density * sqrt(999e3)}] 0.01
    expect_near [dict get $figures standin_share_pct] 100.0 0.01
}

# ngspice keeps no contribution of a silent resistor, so the deck itself
# fails on it
check "a silent stand-in fails" {
    expect_error "*ngspice reported*" {spice::run $noiseDir silent [resistor_deck 0] [noise::wanted {0}]}
    set found [spice::run $noiseDir resistor [resistor_deck 1] [noise::wanted {0}]]
    expect_error "*makes no noise*" {noise::figures [dict replace $found share 0] {0}}
}

check "a point off its frequency or a missing figure fails" {
    set found [spice::run $noiseDir resistor [resistor_deck 1] [noise::wanted {0}]]
    expect_error "*lies at 1100.0 Hz*" {noise::figures [dict replace $found f0_1k 1100.0] {0}}
    expect_error "*" {noise::figures [dict remove $found rms0] {0}}
    expect_error "*noise density*" {noise::figures [dict replace $found d0_10k 0] {0}}
}

check "each output runs into its own noiseless sense resistor" {
    set loads [noise::loads {0 3} 0.5]
    foreach line {"RS0 O0 P0 100 noisy=0" "VO0 P0 0 0.5" "RS3 O3 P3 100 noisy=0" "VO3 P3 0 0.5"} {
        if {[lsearch -exact [split $loads "\n"] $line] < 0} {
            error "loads lack '$line': $loads"
        }
    }
}
