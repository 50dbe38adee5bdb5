# ============================================================================
# loopgain.tcl    Crossover and phase margin from a loop-gain sweep
# ============================================================================

namespace eval loopgain {}

# Takes rising frequencies and the real and imaginary parts of the loop
# gain L (negative feedback gives L > 0 at low frequency). At every
# falling unity-gain crossing the margin is 180 + arg L, wrapped into
# (-180, 180], with the phase unwrapped from the lowest frequency. Returns
# the crossover and margin of the worst crossing.
proc loopgain::margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "loop-gain sweep has [llength $frequencies] frequencies, [llength $reals] reals and [llength $imaginaries] imaginaries"
    }
    set pi [expr {acos(-1)}]
    set phases {}
    set magnitudes {}
    set previous {}
    foreach re $reals im $imaginaries {
        foreach value [list $re $im] {
            if {![string is double -strict $value]} {
                error "loop-gain value '$value' is not a number"
            }
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        set previous $phase
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    if {abs([lindex $phases 0]) > 90} {
        error "loop gain starts at [format %.0f [lindex $phases 0]] deg, not a negative feedback loop"
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "loop gain is below unity at the lowest frequency"
    }
    set worst {}
    for {set k 1} {$k < $count} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 > 1 && $m1 <= 1} {
            set f0 [lindex $frequencies [expr {$k - 1}]]
            set f1 [lindex $frequencies $k]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set margin [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
            set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
            if {$worst eq "" || $margin < [lindex $worst 1]} {
                set worst [list $crossover $margin]
            }
        }
    }
    if {$worst eq ""} {
        error "loop gain never falls through unity"
    }
    return $worst
}
