# ============================================================================
# test_sar.tcl    Trim search against comparators with known answers
# ============================================================================

source [file join [file dirname [info script]] .. scripts sar.tcl]

# Output rises with the code, above target from threshold up
proc threshold_compare {threshold code} {
    expr {$code >= $threshold ? 1 : 0}
}

proc counting_compare {code} {
    lappend ::trials $code
    expr {$code >= 37 ? 1 : 0}
}

check "search lands on the last code below target" {
    foreach threshold {1 2 37 64 65 100 127} {
        expect_equal [sar::search [list threshold_compare $threshold] 7] \
            [expr {$threshold - 1}]
    }
}

check "search reaches both ends of the range" {
    expect_equal [sar::search {threshold_compare 0} 7] 0
    expect_equal [sar::search {threshold_compare 200} 7] 127
}

check "search sets the top bit first and decides seven times" {
    set ::trials {}
    sar::search counting_compare 7
    expect_equal $::trials {64 32 48 40 36 38 37}
}

check "an inverted comparator does not land on the answer" {
    set inverted [sar::search {apply {{code} {expr {$code >= 37 ? 0 : 1}}}} 7]
    if {$inverted == 36} {
        error "an inverted comparator gave the same code"
    }
}

check "a garbled comparator reading fails" {
    expect_error "*comparator read*" {
        sar::search {apply {{code} {return "x"}}} 7
    }
    expect_error "*comparator read*" {
        sar::search {apply {{code} {return ""}}} 7
    }
}

check "a bad bit count fails" {
    expect_error "*not a positive integer*" {sar::search {threshold_compare 5} 0}
}
