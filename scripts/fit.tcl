# ============================================================================
# fit.tcl    Model parameters from block runs of the core
# ============================================================================

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] averaged.tcl]
source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval fit {}

set fit::vref   0.5
set fit::rtrim  50e3

# ----------------------------------------------------------------------------
# Array and filter parts
# ----------------------------------------------------------------------------
# Each bank of the array seen from node A through its closed series switch,
# at code 0 with the half unit out, then with each bit and the half unit
# alone. Node A's own capacitance inside the array, with both banks
# grounded, stays on node A at every handover, so it counts in CB and not
# in Cs. CB and the comparator's filter parts are measured beside it. The
# array stands alone here, so in a mismatch sample its MIM draws differ
# from the core's. The gain, fitted on the core itself, takes up the
# difference at the gain run's code, and the steps per bit move by a fraction of a
# unit's 0.3% sigma.
proc fit::array_deck {includes cbLine vdd dvdd} {
    set cb [join [lreplace [regexp -all -inline {\S+} $cbLine] 1 2 CBT 0]]
    set settings {zero {} half {VH}}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend settings bit$bit [list VB$bit]
    }
    set control "alter VGPA dc = $vdd\nalter VGPB dc = $vdd\nac lin 1 1e6 1e6\n"
    append control "let c_node = abs(imag(i(VA))) / (2 * pi * 1e6)\n"
    append control "echo \"c_node_f = \$&c_node\"\n"
    foreach {bank on off} {a PA PB b PB PA} {
        append control "alter V$on dc = $vdd\nalter V$off dc = 0\n"
        append control "alter VG$on dc = 0\nalter VG$off dc = $vdd\n"
        foreach {name sources} $settings {
            foreach source $sources {
                append control "alter $source dc = $dvdd\n"
            }
            append control "ac lin 1 1e6 1e6\n"
            append control "let c_${bank}_$name = abs(imag(i(VA))) / (2 * pi * 1e6)\n"
            append control "echo \"c_${bank}_$name = \$&c_${bank}_$name\"\n"
            foreach source $sources {
                append control "alter $source dc = 0\n"
            }
        }
    }
    return [subst -nocommands {* array and filter parts
$includes
VA A 0 dc 0.5 ac 1
VPA PHIA 0 0
VPB PHIB 0 0
VGPA GNDA 0 0
VGPB GNDB 0 0
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 0
VB6 B6 0 0
VH HALF 0 0
XSC A 0 PHIA PHIB GNDA GNDB B0 B1 B2 B3 B4 B5 B6 HALF etamir_scres
VCB CBT 0 dc 0 ac 1
$cb
VRF R 0 1
XRF R RF 0 sky130_fd_pr__res_high_po w=1 l=400
VRFS RF 0 0
VCF CF 0 dc 0 ac 1
XCF CF 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.control
$control
ac lin 1 1e6 1e6
let cb = abs(imag(i(VCB))) / (2 * pi * 1e6)
let c_filter = abs(imag(i(VCF))) / (2 * pi * 1e6)
echo "cb_f = \$&cb"
echo "c_filter_f = \$&c_filter"
op
let r_filter = 1 / i(VRFS)
echo "r_filter_ohm = \$&r_filter"
.endc
.end}]
}

# Capacitances of the array as the model takes them, the mean of the two
# banks, from the figures of the array deck. Node A's own capacitance in the
# array moves from the banks to CB.
proc fit::array_parameters {found} {
    set names {zero half bit0 bit1 bit2 bit3 bit4 bit5 bit6}
    foreach name $names {
        foreach bank {a b} {
            set value [dict get $found c_${bank}_$name]
            if {$value <= 0 || $value > 10e-12} {
                error "bank $bank reads [expr {$value * 1e15}] fF with $name"
            }
        }
        set $name [expr {0.5 * ([dict get $found c_a_$name] + [dict get $found c_b_$name])}]
    }
    set node [dict get $found c_node_f]
    if {$node < 0 || $node >= $zero} {
        error "node A reads [expr {$node * 1e15}] fF inside the array"
    }
    set parameters [dict create c_zero [expr {$zero - $node}] c_half [expr {$half - $zero}] \
        cb [expr {[dict get $found cb_f] + $node}]]
    for {set bit 0} {$bit < 7} {incr bit} {
        set step [expr {[set bit$bit] - $zero}]
        if {$step <= 0} {
            error "bit $bit adds [expr {$step * 1e15}] fF"
        }
        dict set parameters c_bit$bit $step
    }
    if {[dict get $parameters c_half] <= 0} {
        error "half unit adds [expr {[dict get $parameters c_half] * 1e15}] fF"
    }
    set filter [expr {[dict get $found r_filter_ohm] * [dict get $found c_filter_f]}]
    if {$filter <= 0} {
        error "comparator filter time constant reads $filter s"
    }
    dict set parameters filter_tau $filter
    return $parameters
}

proc fit::array {folder includes vdd dvdd} {
    set wanted {cb_f c_node_f c_filter_f r_filter_ohm}
    foreach bank {a b} {
        foreach name {zero half bit0 bit1 bit2 bit3 bit4 bit5 bit6} {
            lappend wanted c_${bank}_$name
        }
    }
    set found [spice::run $folder array [fit::array_deck $includes [core::cb_line] $vdd $dvdd] $wanted]
    return [fit::array_parameters $found]
}

# ----------------------------------------------------------------------------
# Comparator offset in the core
# ----------------------------------------------------------------------------
# The core powered with its clock stopped, IOUT0 fed through the 50 kOhm
# trim resistor with its 2 pF of pin, and the comparator strobed once a
# trial. With the clock stopped the tree's leakage shifts the pin from the
# source, so a first run to 190 ns measures that shift and the bisection
# is centred where the pin sits at VREF. The offset is taken between the
# pins, IOUT0 against VREF, just before the strobe. Six trials over
# +/-2.5 mV (more than three sigma of the pair at every corner) bracket
# the trip point within 40 uV, under 0.01% of VREF against a trim step
# near 0.4%. The StrongARM misreads small inputs at a 1 ns step, so
# breakpoints every 0.1 ns cover its decision, from 199 to 212 ns, and the
# run steps freely elsewhere. The latch then regenerates slowly, for some
# 20 ns at 35 uV at typical, but stepping that part freely moved no trip
# point, found to 0.1 uV at typical, slow and fast, and takes a third off
# each trial.
#
# Found from nothing, the core's operating point takes some 2500
# iterations of gmin stepping, more than a trial's transient costs. The
# first run's initial solution is therefore given to every trial as
# nodesets, from which its operating point converges in a few iterations.
# The seed must be that run's own: the comparator's output latch and the
# level shifter behind it hold either state with the strobe low, and the
# state the operating point picks moves a decision made within a
# microvolt of the trip point. A plain operating point with the same
# nodes held by sources picked the other state at fast_hot and turned a
# -39 uV offset into +39 uV.

# Pin minus VREF with the source at 0.5 V, just before the strobe
proc fit::offset_shift_control {} {
    return {save v(IOUT0) v(VREF)
alter VO0 dc = 0.5
tran 1n 190n
meas tran pin find v(IOUT0) at=190n
meas tran reference find v(VREF) at=190n
let shift = pin - reference
echo "shift_v = $&shift"}
}

# Bisection centred on the pin's shift
proc fit::offset_control {shift} {
    if {![string is double -strict $shift] || [string match -nocase *n* $shift]} {
        error "pin shift reads '$shift'"
    }
    return [string map [list @SHIFT@ $shift] {save v(COMP) v(IOUT0) v(VREF) v(DVDD)
let centre = 0.5 - (@SHIFT@)
let middle = centre
let difference = 0
let low = centre - 2.5e-3
let high = centre + 2.5e-3
let low_diff = 0
let high_diff = 0
let trial = 0
while trial < 6
  let middle = (low + high) / 2
  alter VO0 dc = $&middle
  tran 1n 260n
  meas tran decision find v(COMP) at=255n
  meas tran supply find v(DVDD) at=255n
  meas tran pin find v(IOUT0) at=190n
  meas tran reference find v(VREF) at=190n
  let difference = pin - reference
  if decision > 0.5 * supply
    let high = middle
    let high_diff = difference
  else
    let low = middle
    let low_diff = difference
  end
  let trial = trial + 1
end
let offset_v = (low_diff + high_diff) / 2
let edge = 0
if low < centre - 2.49e-3
  let edge = 1
end
if high > centre + 2.49e-3
  let edge = 1
end
echo "offset_v = $&offset_v"
echo "edge = $&edge"}]
}

# .nodeset lines from the initial transient solution that ngspice prints
# in batch mode, branch currents left out
proc fit::nodesets {text} {
    set start [string first "Initial Transient Solution" $text]
    if {$start < 0} {
        error "the run printed no initial transient solution"
    }
    set lines {}
    set reading 0
    foreach line [split [string range $text $start end] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {!$reading} {
            set reading [expr {$words eq {---- -------}}]
            continue
        }
        if {[llength $words] != 2} {
            break
        }
        lassign $words node value
        if {[string first # $node] >= 0} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "node $node reads '$value' in the initial transient solution"
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "no node in the initial transient solution"
    }
    return [join $lines "\n"]
}

proc fit::offset {folder includes} {
    set strobe "VST STBS 0 pulse(0 {dvdd} 200n 1n 1n 48n 1 1)"
    set points "0 0"
    for {set point 0} {$point <= 130} {incr point} {
        append points [format " %.4en %d" [expr {199.0 + 0.1 * $point}] [expr {$point % 2}]]
    }
    append strobe "\nVBP BP 0 pwl($points)\nRBP BP 0 1meg"
    set settings {word 64 half 1 vo0 0.5 rload0 50k tclk 1}

    # With the clock stopped the toggle stage's latches are bistable, and
    # in one mismatch sample the operating point left a bank's series and
    # grounding phases on together, which held the tree at 17 uA and read
    # a 5 mV offset. Each trial's operating point therefore holds the
    # clock generator's own nodes at their power-down values.
    set down [core::deck "comparator offset deck in power-down" $includes $settings \
        "VPD PDNS 0 0\n$strobe\nCPIN0 IOUT0 0 2p" \
        "op\nprint all\nlet done = 1\necho \"done = \$&done\""]
    spice::run $folder offset_down $down {done}
    set held [averaged::initial_conditions \
        [spice::file_text [file join $folder offset_down.log]] xdut.xcg. {}]

    set powered "VPD PDNS 0 {dvdd}\n$strobe\nCPIN0 IOUT0 0 2p\n$held"
    set shift [dict get [spice::run $folder offset_shift \
        [core::deck "pin shift of the comparator offset" $includes $settings \
        $powered [fit::offset_shift_control]] {shift_v}] shift_v]
    set seed [fit::nodesets [spice::file_text [file join $folder offset_shift.log]]]

    set deck [core::deck "comparator offset in the core" $includes $settings \
        "$powered\n$seed" [fit::offset_control $shift]]
    set found [spice::run $folder offset $deck {offset_v edge}]
    if {[dict get $found edge] != 0} {
        error "comparator never switched inside +/-2.5 mV"
    }
    return [dict get $found offset_v]
}

# ----------------------------------------------------------------------------
# Loop settling and wake-up on the averaged loop
# ----------------------------------------------------------------------------
# The loop settles as one pole at its crossover, so tau is 1 / (2 pi fc)
# from the stability bench's broken loop. The wake-up is the averaged
# loop's, released from power-down with every output into 0.5 V. The
# model holds the output at zero for delay and then lets it settle with
# tau, so delay is the time to 1% less tau ln 100.
proc fit::wake_deck {includes coreText sizing} {
    set elements [loop::elements $coreText $sizing A]
    return [subst -nocommands {* averaged loop released from power-down
$includes
VAVDD AVDD 0 {vdd}
VEN EN 0 pwl(0 0 1u 0 1.001u {vdd})
VENB ENB 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
$elements
RO0 O0 P0 100
RO1 O1 P 100
RO2 O2 P 100
RO3 O3 P 100
VO0 P0 0 0.5
VP P 0 0.5
.control
save v(EN) i(VO0)
tran 10n 40u 0 10n
linearize v(EN) i(VO0)
let en = v(EN)
let iout0 = i(VO0)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en iout0
let done = 1
echo "done = \$&done"
.endc
.end}]
}

# Time constant and delay of the model from the loop's crossover and the
# averaged wake-up waveform. Returns tau, delay and the wake time, in s.
proc fit::settling {crossover times enable currents} {
    if {![string is double -strict $crossover] || $crossover <= 0} {
        error "loop crossover reads '$crossover'"
    }
    set tau [expr {1.0 / (2.0 * acos(-1) * $crossover)}]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    set release ""
    foreach time $times level $enable {
        if {$level >= $half} {
            set release $time
            break
        }
    }
    if {$release eq "" || $half <= 0} {
        error "power-down is never released in the wake run"
    }
    set end [lindex $times end]
    if {$end - $release < 20e-6} {
        error "wake run ends [expr {($end - $release) * 1e6}] us after release"
    }
    set final [waveform::mean $times $currents [expr {$end - 4e-6}] $end]
    if {$final <= 0} {
        error "averaged loop settles at [expr {$final * 1e6}] uA"
    }
    set wake [waveform::settle_time $times $currents $final 0.01 $release]
    set delay [expr {max(0.0, $wake - $tau * log(100.0))}]
    return [list $tau $delay $wake]
}

proc fit::loop {folder includes} {
    set coreText [spice::file_text [file join $core::rootDir cells etamir_core.spice]]
    set sizing [loop::sizing $folder loop_parts $includes $coreText 64]
    spice::run $folder loop [loop::broken_deck $includes $coreText $sizing] {va_v}
    set columns [waveform::read [file join $folder loop.txt]]
    lassign [loopgain::margin {*}[dict values $columns]] crossover margin

    spice::run $folder wake [fit::wake_deck $includes $coreText $sizing] {done}
    set wave [waveform::read [file join $folder wake.txt]]
    foreach name {en iout0} {
        if {![dict exists $wave $name]} {
            error "wake waveform has no column $name"
        }
    }
    set times [lindex [dict values $wave] 0]
    return [fit::settling $crossover $times [dict get $wave en] [dict get $wave iout0]]
}

# ----------------------------------------------------------------------------
# Gain and ripple on the clocked core
# ----------------------------------------------------------------------------
# IOUT0 in the trim fixture (50 kOhm, 2 pF), as the trimmed rows take it
set fit::trimFixture {vo0 0 rload0 50k}
set fit::trimPin "CPIN0 IOUT0 0 2p"

# The clocked core at a code with the half unit in, IOUT0 into the trim
# resistor. Output 1 gives the 20 MHz ripple over the last microsecond
# before the checkpoint that ended the run.
proc fit::clocked {folder name header netlist code length {scale ""}} {
    set more "meas tran swing1 pp i(VO1) from=\$&tail_from to=\$&tail_to
let ripple = abs(swing1 / late1)
echo \"ripple = \$&ripple\""
    set found [core::settled_outputs $folder $name $header $netlist \
        [dict merge $fit::trimFixture [list word $code half 1]] $length \
        $fit::trimPin $more ripple $scale]
    dict set found averaged_ua [core::averaged_ua $folder $name]
    return $found
}

# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------
# Array, settling and wake-up of the model from the runs without a clock,
# and the wake time of the averaged loop
proc fit::unclocked {folder includes vdd dvdd} {
    set parameters [fit::array $folder $includes $vdd $dvdd]
    lassign [fit::loop $folder $includes] tau delay wake
    dict set parameters tau $tau
    dict set parameters delay $delay
    return [list $parameters $wake]
}

# Code held by the drift and duty runs: the gain run's code, from the runs
# without a clock at the header's conditions. It lies a few steps from the
# trimmed code, which moves Cs by about 1%, far too little to change the
# drift of a held code.
proc fit::held_code {folder header netlist vdd dvdd} {
    lassign [fit::unclocked $folder "$header\n.include $netlist" $vdd $dvdd] parameters
    return [fit::gain_code [dict merge $parameters {offset 0.0}]]
}

# Code of the gain run: the code whose model current, at the ratio that
# clocked starts assume, lies nearest the trimmed target. The model's
# slope over the whole range differs from the transistors' (0.64% between
# codes 64 and 26 at slow_cold), so the gain is fitted where the search
# will end rather than at mid-range.
proc fit::gain_code {parameters} {
    set trial [dict merge $parameters [list vref $fit::vref f_clk $core::clock \
        r_trim $fit::rtrim ripple 0.0 gain $core::ratio]]
    set target [expr {$fit::vref / $fit::rtrim}]
    set best ""
    for {set code 0} {$code < 128} {incr code} {
        set distance [expr {abs([model::current $trial $code 1] - $target)}]
        if {$best eq "" || $distance < $nearest} {
            set best $code
            set nearest $distance
        }
    }
    return $best
}

# Model parameters at the header's corner, with the figures of the fit:
# the gain run's code, clocked outputs and output 0, and its ratio to the output of
# the averaged operating point at the same code, by which later clocked
# starts scale the averaged resistor.
proc fit::corner {folder header netlist vdd dvdd} {
    set includes "$header\n.include $netlist"
    lassign [fit::unclocked $folder $includes $vdd $dvdd] parameters wake
    dict set parameters offset [fit::offset $folder "$includes"]

    set code [fit::gain_code [dict merge $parameters {offset 0.0}]]
    set clocked [fit::clocked $folder gain $header $netlist $code $core::length]
    dict with clocked {}
    dict set parameters vref   $fit::vref
    dict set parameters f_clk  $core::clock
    dict set parameters r_trim $fit::rtrim
    dict set parameters ripple $ripple
    dict set parameters gain 1.0
    set gain [expr {1e-6 * $iout0_ua / [model::current $parameters $code 1]}]
    dict set parameters gain $gain
    model::check $parameters
    return [dict create parameters $parameters gain_code $code iout_gain_ua $iout0_ua \
        gain_run $clocked scale [expr {[core::start_ratio] * $iout0_ua / $averaged_ua}] wake $wake]
}

# The fit at the header's corner, then the search on the model. Returns
# the fit with the search's figures under search.
proc fit::trim {folder header netlist vdd dvdd} {
    set fit [fit::corner $folder $header $netlist $vdd $dvdd]
    dict set fit search [model::search [file join $folder model] [dict get $fit parameters]]
    return $fit
}

# Fitted model parameters as printed figures, in the units of their names
proc fit::report {parameters} {
    set lines {}
    lappend lines [format "gain = %.6g" [dict get $parameters gain]]
    lappend lines [format "c_zero_ff = %.6g" [expr {1e15 * [dict get $parameters c_zero]}]]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines [format "c_bit${bit}_ff = %.6g" [expr {1e15 * [dict get $parameters c_bit$bit]}]]
    }
    lappend lines [format "c_half_ff = %.6g" [expr {1e15 * [dict get $parameters c_half]}]]
    lappend lines [format "cb_pf = %.6g" [expr {1e12 * [dict get $parameters cb]}]]
    lappend lines [format "offset_mv = %.5g" [expr {1e3 * [dict get $parameters offset]}]]
    lappend lines [format "tau_us = %.5g" [expr {1e6 * [dict get $parameters tau]}]]
    lappend lines [format "delay_us = %.5g" [expr {1e6 * [dict get $parameters delay]}]]
    lappend lines [format "ripple_pct = %.5g" [expr {100.0 * [dict get $parameters ripple]}]]
    lappend lines [format "filter_us = %.5g" [expr {1e6 * [dict get $parameters filter_tau]}]]
    return [join $lines "\n"]
}
