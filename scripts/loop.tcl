# ============================================================================
# loop.tcl    Averaged current loop for the loop benches
# ============================================================================

namespace eval loop {}

set loop::clock 20e6

# ----------------------------------------------------------------------------
# Core elements
# ----------------------------------------------------------------------------
# An element line of the core with its first two nodes replaced
proc loop::core_element {coreText name first second} {
    if {![regexp -line "^$name\\s.*\$" $coreText line]} {
        error "etamir_core.spice has no element $name"
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} {
        error "element $name of etamir_core.spice is too short: $line"
    }
    return [join [lreplace $fields 1 2 $first $second]]
}

# Side of a square kit MIM of the given capacitance, scaled from the core's
# CB at the same corner. cb is the capacitance measured for the whole CB
# element, whose line gives the size and count of its plates. The edge
# term is the kit's nominal 0.15 um, which moves the result by less than
# 0.1% at corners for plates this large.
proc loop::mim_side {cbLine cb capacitance} {
    foreach key {w l} {
        if {![regexp "\\m$key=(\[0-9.eE+-\]+)" $cbLine -> $key]} {
            error "CB line has no $key: $cbLine"
        }
    }
    set count 1
    regexp {\mm=([0-9]+)} $cbLine -> count
    foreach {name value} [list cb $cb capacitance $capacitance w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "MIM sizing: $name '$value' is not a positive number"
        }
    }
    set edge 0.15
    set plate [expr {$cb / $count}]
    set area [expr {($w + $edge) * ($l + $edge) * $capacitance / $plate}]
    set side [expr {sqrt($area) - $edge}]
    if {$side < 1.0 || $side > 100.0} {
        error "a MIM of [expr {$capacitance * 1e12}] pF needs a side of $side um"
    }
    return $side
}

# ----------------------------------------------------------------------------
# Sizing at the corner
# ----------------------------------------------------------------------------
# Cs, CB and the kit resistor measured at the corner, then the averaged
# resistor at its DC value and the MIM beside CB that puts the node pole at
# f ln(1 + Cs/CB) / (2 pi). includes brings in the models and cells.
proc loop::sizing {folder name includes coreText code} {
    set cbLine [loop::core_element $coreText XCB A VSS]
    set parts [spice::run $folder $name \
        [averaged::parts_deck $includes $cbLine $code 1] {cs_f cb_f r20_ohm r60_ohm}]
    dict with parts {}
    set resistance [averaged::resistance $cs_f $cb_f $loop::clock]
    set extra [averaged::pole_capacitance $cs_f $cb_f $loop::clock $resistance]
    return [dict create cs $cs_f cb $cb_f resistance $resistance extra $extra \
        length [averaged::length $r20_ohm $r60_ohm $resistance] \
        side [loop::mim_side $cbLine $cb_f $extra]]
}

# ----------------------------------------------------------------------------
# Averaged loop
# ----------------------------------------------------------------------------
# Error amplifier, mirror tree, CB with its MIM beside it, the core's wire
# loads on A and GL, and the averaged resistor. The amplifier's INP is the
# node given, A for a closed loop. Outputs are O0 to O3, VREF is driven
# as in the fixture.
proc loop::elements {coreText sizing input} {
    set side [format %.3f [dict get $sizing side]]
    set length [format %.3f [dict get $sizing length]]
    set lines [list \
        "VREFS VREFS 0 0.5" \
        "RREF  VREFS VREF 1k" \
        "CREF  VREF 0 10p" \
        "XOTA AVDD 0 $input VREF GL EN ENB etamir_ota" \
        "XMIR AVDD 0 GL A O0 O1 O2 O3 EN ENB etamir_mirror" \
        [loop::core_element $coreText XCB A 0] \
        "XCX A 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" \
        [loop::core_element $coreText CWA A 0] \
        [loop::core_element $coreText CWGL GL 0] \
        "XR A 0 0 sky130_fd_pr__res_high_po w=1 l=$length"]
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Loop broken at the OTA input
# ----------------------------------------------------------------------------
# The loop gain -v(A)/v(INP) goes to loop.txt, the operating point of node
# A to va_v.
# The sparse solver keeps the pivot order it chose at the lowest frequency,
# which at slow_cold turned the sweep into noise above 3 kHz. A larger
# relative pivot threshold keeps it well conditioned.
proc loop::broken_deck {includes coreText sizing} {
    set elements [loop::elements $coreText $sizing INP]
    return [subst -nocommands {* averaged current loop, broken at the OTA input
$includes
VAVDD AVDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
$elements
RO0 O0 P 100
RO1 O1 P 100
RO2 O2 P 100
RO3 O3 P 100
VP P 0 0.5
LBRK A INP 1e9
CBRK INP INJ 1
VINJ INJ 0 dc 0 ac 1
.options pivrel=0.1
.control
op
let va = v(A)
echo "va_v = \$&va"
ac dec 40 0.1 100meg
let loop = -v(A) / v(INP)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc
.end}]
}

# ----------------------------------------------------------------------------
# Clocked core
# ----------------------------------------------------------------------------
# Netlist text with the one element named replaced by a new line
proc loop::replace_element {text name line} {
    set count [regsub -all -line "^$name\\s.*\$" $text [string map {\\ \\\\ & \\&} $line] replaced]
    if {$count != 1} {
        error "netlist holds $count elements named $name, not one"
    }
    return $replaced
}

# The core in the fixture, powered up unless power is 0, with PD_N on DVDD
# itself where power is follow, extra element lines and a control block.
# parameters is the fixture's .param line.
proc loop::core_deck {title includes coreFile parameters fixture extra control {power "{dvdd}"}} {
    set enable [expr {$power eq "follow" ? "VPD PDNS DVDD 0" : "VPD PDNS 0 $power"}]
    return "* $title
$includes
.include $coreFile
$parameters
$fixture
$enable
VST STBS 0 0
$extra
.control
$control
.endc
.end"
}

# ----------------------------------------------------------------------------
# Clocked starting state
# ----------------------------------------------------------------------------
# A clocked run starts just after a handover. The clock generator holds one
# bank on node A and grounds the other, and the first CLK rising edge comes
# one period later less the clock generator's delay from CLK to the series
# phases, about 4 ns at tt, so that the first period has its normal length.
set loop::first_edge 46n

# Averaged resistor's error left uncorrected, a tenth of a trim step
set loop::resistor_tolerance 3e-4

# The core's netlist with the averaged resistor of the given length, written
# to path
proc loop::write_averaged {path coreFile length} {
    set handle [open $path w]
    puts $handle [averaged::with_resistor [spice::file_text $coreFile] $length]
    close $handle
}

# .ic lines for a clocked start, from the core with the averaged resistor
# of the given length joined at node A. Its operating point names the nodes,
# and a short run with the clock generator held at power-down gives their
# values. Node A and CB take the sawtooth's low point, and the array's own
# nodes are left to the initial operating point, which puts the joined bank
# at node A and the grounded one at zero. parts
# holds cs and cb at the run's code. includes brings in the models and
# cells, parameters is the fixture's .param line.
#
# In a mismatch sample the averaged resistor takes its own draw, which put
# the starts up to 0.9% off and cost the gain runs 2 to 5 us more. Where
# target gives the resistance wanted, the resistor's length is corrected
# once by the value that the averaged operating point reads.
proc loop::settled_start {folder name includes coreFile parameters fixture length parts {probe ""} {target ""}} {
    set averaged [file join $folder ${name}_core.spice]
    loop::write_averaged $averaged $coreFile $length
    set control "op\nprint all\nlet done = 1\necho \"done = \$&done\"\n$probe"

    spice::run $folder ${name}_down [loop::core_deck "power-down operating point" \
        $includes $averaged $parameters $fixture "" $control 0] {done}
    set down [spice::file_text [file join $folder ${name}_down.log]]
    set upControl "$control\nlet body = @r.xdut.xavg.rbody\[i\]\necho \"averaged_a = \$&body\""
    set found [spice::run $folder ${name}_up [loop::core_deck "averaged operating point" \
        $includes $averaged $parameters $fixture "" $upControl] {done averaged_a}]
    set up [spice::file_text [file join $folder ${name}_up.log]]

    if {$target ne ""} {
        set actual [averaged::read_resistance [averaged::node_value $up xdut.a] \
            [dict get $found averaged_a]]
        if {abs($actual / $target - 1.0) > $loop::resistor_tolerance} {
            loop::write_averaged $averaged $coreFile \
                [averaged::corrected_length $length $target $actual]
            spice::run $folder ${name}_up [loop::core_deck "averaged operating point, length corrected" \
                $includes $averaged $parameters $fixture "" $upControl] {done averaged_a}
            set up [spice::file_text [file join $folder ${name}_up.log]]
        }
    }

    # The toggle stage's latches are bistable at DC. In one mismatch sample
    # the operating point held both series phases high, and in another it
    # left bank B's series phase half on beside its grounding phase, a DC
    # path from node A that ran the tree at 27 uA. Power-down sets their
    # state, so a short run holds the clock generator's own nodes at the
    # power-down point while its initial operating point solves every
    # other node, and its last values are taken. Node A's value at that
    # operating point sets the sawtooth's low point.
    set nodes [averaged::node_names $up xdut. {xsc xavg}]
    set initial [averaged::initial_conditions $down xdut.xcg. {}]
    set end 20e-9
    set control "option klu\ntran 0.1n $end 0 0.1n\n"
    append control "let start_a = v(xdut.a)\[0\]\necho \"start_a = \$&start_a\"\n"
    append control "let start_iload0 = i(vo0)\[0\]\necho \"start_iload0 = \$&start_iload0\"\n"
    set wanted {start_a}
    foreach node $nodes {
        set index [expr {[llength $wanted] - 1}]
        append control "meas tran final$index find v($node) at=$end\n"
        append control "echo \"node$index = \$&final$index\"\n"
        lappend wanted node$index
    }
    append control $probe
    set found [spice::run $folder $name [loop::core_deck "averaged point, clock generator from power-down" \
        $includes $averaged $parameters $fixture $initial $control] $wanted]
    set text "avdd = [averaged::node_value $up avdd]\n"
    set index 0
    foreach node $nodes {
        append text "$node = [dict get $found node$index]\n"
        incr index
    }
    loop::check_phases $text

    # By the end of the short run a handover can have joined a discharged
    # bank, which left node A near 0.31 V at tt on the linear array.
    set low [averaged::low_point [dict get $found start_a] \
        [dict get $parts cb] [dict get $parts cs]]
    return [averaged::initial_conditions $text xdut. {xsc xavg} [dict create xdut.a $low]]
}

# The toggle stage must hold one bank on node A at the operating point. A
# latch left between its states would join both banks or neither.
proc loop::check_phases {text} {
    set supply [averaged::node_value $text avdd]
    set phases {}
    foreach node {xdut.phia xdut.phib} {
        set level [expr {[averaged::node_value $text $node] / $supply}]
        if {$level > 0.1 && $level < 0.9} {
            error "$node sits at [format %.2f $level] of AVDD at the averaged operating point"
        }
        lappend phases [expr {$level >= 0.9}]
    }
    if {[lindex $phases 0] == [lindex $phases 1]} {
        error "both series phases are [expr {[lindex $phases 0] ? "high" : "low"}] at the averaged operating point"
    }
}
