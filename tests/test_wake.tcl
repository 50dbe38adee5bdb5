# ============================================================================
# test_wake.tcl    Wake-up and ripple measurement against known signals
# ============================================================================

source [file join [file dirname [info script]] .. scripts wake.tcl]

set workDir [file join [pwd] build tests]
file mkdir $workDir

# Exponential settling from release, tau per output, plus a 20 MHz
# triangle of the given peak-to-peak fraction, all times sign
proc synthetic {path taus ripple {release 1e-6} {edge rise} {sign 1}} {
    set header "time pd_n"
    for {set k 0} {$k < [llength $taus]} {incr k} {
        append header " iout$k"
    }
    set text "$header\n"
    for {set step 0} {$step <= 60000} {incr step} {
        set t [expr {$step * 1e-9}]
        set high [expr {$t >= $release}]
        if {$edge eq "fall"} {
            set high [expr {!$high}]
        }
        set line [format "%.6e %.3f" $t [expr {1.8 * $high}]]
        set phase [expr {fmod($t, 50e-9) / 50e-9}]
        set triangle [expr {($phase < 0.5 ? 4 * $phase - 1 : 3 - 4 * $phase) * 0.5}]
        foreach tau $taus {
            set settled [expr {$t < $release ? 0.0 : 1 - exp(-($t - $release) / $tau)}]
            set value [expr {$sign * 10e-6 * ($settled + $ripple * $triangle)}]
            append line [format " %.9e" $value]
        }
        append text "$line\n"
    }
    write_file $path $text
}

check "wake time of a 2 us exponential is tau ln 100" {
    synthetic $workDir/single.txt {2e-6} 0.0
    lassign [measure $workDir/single.txt] name wake ripple
    expect_near $wake [expr {2 * log(100)}] 0.1
    expect_near $ripple 0.0 0.01
}

check "ripple of a 1% triangle reads 1% peak to peak" {
    synthetic $workDir/ripple.txt {1e-6} 0.01
    lassign [measure $workDir/ripple.txt] name wake ripple
    expect_near $ripple 1.0 0.05
    expect_near $wake [expr {log(100)}] 0.1
}

check "each output keeps its own figure, in both orders" {
    synthetic $workDir/fast_slow.txt {1e-6 3e-6} 0.0
    synthetic $workDir/slow_fast.txt {3e-6 1e-6} 0.0
    set forward [measure $workDir/fast_slow.txt]
    set backward [measure $workDir/slow_fast.txt]
    expect_near [lindex $forward 1] [expr {log(100)}] 0.1
    expect_near [lindex $forward 4] [expr {3 * log(100)}] 0.2
    expect_near [lindex $backward 1] [expr {3 * log(100)}] 0.2
    expect_near [lindex $backward 4] [expr {log(100)}] 0.1
}

check "release is the rising edge of PD_N, not a falling one" {
    synthetic $workDir/falling.txt {1e-6} 0.0 1e-6 fall
    expect_error "*no rising edge*" {measure $workDir/falling.txt}
}

check "release time moves the wake figure" {
    synthetic $workDir/late.txt {2e-6} 0.0 5e-6
    lassign [measure $workDir/late.txt] name wake ripple
    expect_near $wake [expr {2 * log(100)}] 0.1
}

check "a missing file fails" {
    expect_error "*missing*" {measure $workDir/none.txt}
}

check "a garbled line fails" {
    synthetic $workDir/garbled.txt {1e-6} 0.0
    set lines [split [read_file $workDir/garbled.txt] "\n"]
    lset lines 2000 "2.000000e-06 1.800 1.0e-05?"
    write_file $workDir/garbled.txt [join $lines "\n"]
    expect_error "*not a number*" {measure $workDir/garbled.txt}
}

check "a short record fails" {
    synthetic $workDir/short.txt {1e-6} 0.0 57e-6
    expect_error "*too short*" {measure $workDir/short.txt}
}

check "a negative output fails" {
    synthetic $workDir/negative.txt {1e-6} 0.0 1e-6 rise -1
    expect_error "*not a sourced current*" {measure $workDir/negative.txt}
}
