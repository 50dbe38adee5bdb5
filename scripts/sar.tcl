# ============================================================================
# sar.tcl    Successive-approximation trim search
# ============================================================================

namespace eval sar {}

# Sets each bit from the top, keeps it unless the comparator reads the
# output above target at that code. compare is a command prefix that gets
# the code and returns 1 (above) or 0. Returns the final code.
proc sar::search {compare bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bit count '$bits' is not a positive integer"
    }
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set above [{*}$compare $trial]
        if {$above ne "0" && $above ne "1"} {
            error "comparator read '$above' at code $trial"
        }
        if {!$above} {
            set code $trial
        }
    }
    return $code
}
