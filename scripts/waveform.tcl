# ============================================================================
# waveform.tcl    Waveform reading and settling measurements
# ============================================================================

namespace eval waveform {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values. Any line that is not all
# numbers, a short table or a non-rising time column is an error.
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "waveform file $path has no header of names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set lineNumber 1
    set last -1e300
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "waveform file $path line $lineNumber has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "waveform file $path line $lineNumber: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "waveform file $path line $lineNumber: time runs backwards"
        }
        set last $time
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Window statistics
# ----------------------------------------------------------------------------
# Time-weighted mean of a column between two times (trapezoidal)
proc waveform::mean {times values from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set dt [expr {$t1 - $t0}]
        set area [expr {$area + 0.5 * ($v0 + $v1) * $dt}]
        set span [expr {$span + $dt}]
    }
    if {$span <= 0} {
        error "no samples between $from and $to"
    }
    return [expr {$area / $span}]
}

# Peak-to-peak of a column between two times
proc waveform::peak_to_peak {times values from to} {
    set low 1e300
    set high -1e300
    set count 0
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        incr count
        if {$v < $low} { set low $v }
        if {$v > $high} { set high $v }
    }
    if {$count < 2} {
        error "fewer than two samples between $from and $to"
    }
    return [expr {$high - $low}]
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Moving average over one period, sampled at each point from start + period
# on. Removes the clock ripple before a settling decision. Uses the running
# trapezoidal integral, read back one period earlier by interpolation.
proc waveform::period_average {times values period start} {
    set integral [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend integral $sum
    }
    set outTimes {}
    set outValues {}
    set tail 0
    set count [llength $times]
    for {set head 1} {$head < $count} {incr head} {
        set t [lindex $times $head]
        if {$t < $start + $period} {
            continue
        }
        set early [expr {$t - $period}]
        while {[lindex $times [expr {$tail + 1}]] <= $early} {
            incr tail
        }
        set ta [lindex $times $tail]
        set tb [lindex $times [expr {$tail + 1}]]
        set va [lindex $values $tail]
        set vb [lindex $values [expr {$tail + 1}]]
        set fraction [expr {$tb > $ta ? ($early - $ta) / ($tb - $ta) : 0.0}]
        set vEarly [expr {$va + $fraction * ($vb - $va)}]
        set before [expr {[lindex $integral $tail] + 0.5 * ($va + $vEarly) * ($early - $ta)}]
        lappend outTimes $t
        lappend outValues [expr {([lindex $integral $head] - $before) / $period}]
    }
    return [list $outTimes $outValues]
}

# Time after start at which the signal last lies outside final +/- tolerance
# (a fraction of |final|). Zero when it never leaves the band after start.
proc waveform::settle_time {times values final tolerance start} {
    set band [expr {abs($final) * $tolerance}]
    set lastOut $start
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {abs($v - $final) > $band} {
            set lastOut $t
        }
    }
    return [expr {$lastOut - $start}]
}
