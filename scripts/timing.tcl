# ============================================================================
# timing.tcl    Slack and violations from the flow's reports
# ============================================================================

namespace eval timing {}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc timing::read {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc timing::number {text what} {
    if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]} {
        error "$what '$text' is not a number"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
# Every path of an OpenSTA report_checks listing as {type slack}. A path
# whose sign disagrees with its MET or VIOLATED tag is refused, because a
# misread column would otherwise pass.
proc timing::paths {text} {
    set paths {}
    foreach block [lrange [split [regsub -all -line {^Startpoint:} $text "\x01"] "\x01"] 1 end] {
        if {![regexp -line {^Path Type: (\S+)\s*$} $block -> type]} {
            error "path without a type: [string range [string trim $block] 0 60]"
        }
        if {$type ni {max min}} {
            error "path type '$type' is neither max nor min"
        }
        if {![regexp -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $block -> slack tag]} {
            error "$type path without a slack line: [string range [string trim $block] 0 60]"
        }
        timing::number $slack "$type slack"
        if {($tag eq "MET") != ($slack >= 0)} {
            error "$type slack $slack is tagged $tag"
        }
        lappend paths $type $slack
    }
    return $paths
}

# Worst slack of one type over the listed paths, which must agree with the
# report's own worst slack line for that type
proc timing::worst {text type} {
    if {$type ni {max min}} {
        error "slack type '$type' is neither max nor min"
    }
    set worst {}
    foreach {pathType slack} [timing::paths $text] {
        if {$pathType eq $type && ($worst eq "" || $slack < $worst)} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no $type path in the report"
    }
    set lines [regexp -all -inline -line "^worst slack $type (\\S+)\\s*\$" $text]
    if {[llength $lines] != 2} {
        error "expected one 'worst slack $type' line, found [expr {[llength $lines] / 2}]"
    }
    set summary [timing::number [lindex $lines 1] "worst $type slack"]
    if {abs($summary - $worst) > 1e-3} {
        error "worst $type slack $summary differs from the worst listed path, $worst"
    }
    return $worst
}

# Setup and hold slack of one corner's report
proc timing::slack {path} {
    set text [timing::read $path]
    return [list setup [timing::worst $text max] hold [timing::worst $text min]]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Violations left by the detailed router: the last count in its log, which
# must match the entries of the DRC report that it wrote last
proc timing::route_violations {logPath drcPath} {
    set counts [regexp -all -inline -line {Number of violations = (.*)$} \
        [timing::read $logPath]]
    if {[llength $counts] == 0} {
        error "router log $logPath gives no violation count"
    }
    set last [string trimright [string trim [lindex $counts end]] .]
    if {![string is integer -strict $last] || $last < 0} {
        error "router violation count '$last' is not a count"
    }
    set listed [regexp -all -line {^violation type:} [timing::read $drcPath]]
    if {$listed != $last} {
        error "router log gives $last violations, its report lists $listed"
    }
    return $last
}

# Antenna violations of the last check in the router log
proc timing::antenna_violations {logPath} {
    set text [timing::read $logPath]
    set nets [regexp -all -inline -line {ANT-0002\] Found (\S+) net violations} $text]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\S+) pin violations} $text]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "router log $logPath gives no antenna check"
    }
    set total 0
    foreach count [list [lindex $nets end] [lindex $pins end]] {
        if {![string is integer -strict $count] || $count < 0} {
            error "antenna count '$count' is not a count"
        }
        incr total $count
    }
    return $total
}
