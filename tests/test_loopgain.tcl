# ============================================================================
# test_loopgain.tcl    Phase margin against loops with known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts loopgain.tcl]

# L(f) = gain / ((1 + j f/p1)(1 + j f/p2)(1 + j f/p3)) on a log grid,
# times sign
proc two_pole {gain p1 p2 {sign 1} {p3 1e30}} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** (1 + $k * 6.0 / 400)}]
        set a1 [expr {$f / $p1}]
        set a2 [expr {$f / $p2}]
        # 1 / ((1 + j a1)(1 + j a2)) = (1 - a1 a2 - j (a1 + a2)) / |.|^2
        set a3 [expr {$f / $p3}]
        set re [expr {1 - $a1 * $a2}]
        set im [expr {-($a1 + $a2)}]
        # conjugate of the denominator, times that of (1 + j a3)
        set re3 [expr {$re + $im * $a3}]
        set im3 [expr {$im - $re * $a3}]
        set re $re3
        set im $im3
        set norm [expr {$re * $re + $im * $im}]
        lappend frequencies $f
        lappend reals [expr {$sign * $gain * $re / $norm}]
        lappend imaginaries [expr {$sign * $gain * $im / $norm}]
    }
    return [list $frequencies $reals $imaginaries]
}

# Crossover and margin of the same loop, solved in closed form by bisection
proc exact {gain p1 p2} {
    set low 1.0
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set pi [expr {acos(-1)}]
    set margin [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]
    return [list $f $margin]
}

check "dominant pole with a far second pole reads near 90 deg" {
    lassign [loopgain::margin {*}[two_pole 1000 100 1e7]] crossover margin
    lassign [exact 1000 100 1e7] fc pm
    expect_near $crossover $fc [expr {0.01 * $fc}]
    expect_near $margin $pm 0.5
}

check "a second pole near the crossover reads 52 deg" {
    lassign [exact 1000 100 1e5] fc pm
    lassign [loopgain::margin {*}[two_pole 1000 100 1e5]] crossover margin
    expect_near $crossover $fc [expr {0.01 * $fc}]
    expect_near $margin $pm 0.5
    if {abs($margin - 52) > 2} {
        error "margin $margin is not the 52 deg of this loop"
    }
}

check "halving the gain halves the crossover of a one-pole loop" {
    lassign [loopgain::margin {*}[two_pole 1000 100 1e9]] full
    lassign [loopgain::margin {*}[two_pole 500 100 1e9]] half
    expect_near [expr {$full / $half}] 2.0 0.03
}

check "an unstable three-pole loop reads a negative margin" {
    lassign [loopgain::margin {*}[two_pole 1000 100 1e4 1 1e4]] crossover margin
    if {$margin >= 0 || $margin < -90} {
        error "margin $margin is not the negative margin of this loop"
    }
}

check "a positive-feedback loop fails" {
    expect_error "*not a negative feedback loop*" {
        loopgain::margin {*}[two_pole 1000 100 1e5 -1]
    }
}

check "a loop below unity fails" {
    expect_error "*below unity*" {loopgain::margin {*}[two_pole 0.5 100 1e5]}
}

check "a garbled sweep fails" {
    expect_error "*not a number*" {loopgain::margin {1 2 3} {5 4 x} {0 0 0}}
    expect_error "*frequencies*" {loopgain::margin {1 2 3} {5 4} {0 0 0}}
}
