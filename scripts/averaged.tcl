# ============================================================================
# averaged.tcl    Averaged switched resistor and clocked starting state
# ============================================================================

namespace eval averaged {}

# ----------------------------------------------------------------------------
# Averaged resistor
# ----------------------------------------------------------------------------
# A leaving bank carries node A's value at the end of its period, half a
# sawtooth above the average that the loop holds, so the DC value of the two
# banks is (1 - Cs / (2 (CB + Cs))) / (Cs f).
proc averaged::resistance {cs cb clock} {
    foreach {name value} [list cs $cs cb $cb clock $clock] {
        if {![string is double -strict $value] || $value <= 0} {
            error "averaged resistor: $name '$value' is not a positive number"
        }
    }
    return [expr {(1.0 - $cs / (2.0 * ($cb + $cs))) / ($cs * $clock)}]
}

# Capacitance beside CB that puts the averaged node's pole, 1/(2 pi R C),
# where the switched node's pole lies, f ln(1 + Cs/CB) / (2 pi)
proc averaged::pole_capacitance {cs cb clock resistance} {
    set total [expr {1.0 / ($resistance * $clock * log(1.0 + $cs / $cb))}]
    if {$total <= $cb} {
        error "averaged node needs [expr {$total * 1e12}] pF, less than CB"
    }
    return [expr {$total - $cb}]
}

# Resistance of the averaged resistor from node A's voltage and its current
proc averaged::read_resistance {voltage current} {
    foreach {name value} [list voltage $voltage current $current] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "averaged resistor: $name reads '$value'"
        }
    }
    return [expr {double($voltage) / $current}]
}

# Length that brings a resistor reading actual at length to target. The
# body carries all but about 1% of the value, so one step leaves under 1%
# of the error.
proc averaged::corrected_length {length target actual} {
    foreach {name value} [list length $length target $target actual $actual] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "corrected length: $name reads '$value'"
        }
    }
    if {abs(double($actual) / $target - 1.0) > 0.1} {
        error "averaged resistor reads [format %.4g $actual] Ohm against [format %.4g $target] Ohm"
    }
    return [expr {double($length) * $target / $actual}]
}

# Length of a 1 um wide res_high_po for a target value, from the values
# measured at 20 and 60 um, which carry the head resistance
proc averaged::length {r20 r60 target} {
    set perMicron [expr {($r60 - $r20) / 40.0}]
    if {$perMicron <= 0} {
        error "kit resistor reads $r20 Ohm at 20 um and $r60 Ohm at 60 um"
    }
    set length [expr {20.0 + ($target - $r20) / $perMicron}]
    if {$length < 1.0} {
        error "averaged resistor of $target Ohm needs length $length um"
    }
    return $length
}

# ----------------------------------------------------------------------------
# Parts at a corner
# ----------------------------------------------------------------------------
# Cs of bank A seen from node A with its series switch closed, less node
# A's own capacitance in the array (both banks grounded), which goes to CB
# with the core's CB element, and the kit resistor at two lengths. includes
# brings in the models and cells, cbLine is the core's CB element.
proc averaged::parts_deck {includes cbLine code half} {
    set cb [join [lreplace [regexp -all -inline {\S+} $cbLine] 1 2 CBT 0]]
    set bits ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append bits "VB$bit B$bit 0 [expr {($code >> $bit) & 1 ? "{dvdd}" : 0}]\n"
    }
    set halfLevel [expr {$half ? "{dvdd}" : 0}]
    return [subst -nocommands {* parts of the averaged loop
$includes
VA A 0 dc 0.5 ac 1
VPA PHIA 0 {vdd}
VPB PHIB 0 0
VGA GNDA 0 0
VGB GNDB 0 {vdd}
${bits}VH HALF 0 $halfLevel
XSC A 0 PHIA PHIB GNDA GNDB B0 B1 B2 B3 B4 B5 B6 HALF etamir_scres
VCB CBT 0 dc 0 ac 1
$cb
VR R 0 1
XR1 R R1 0 sky130_fd_pr__res_high_po w=1 l=20
VR1 R1 0 0
XR2 R R2 0 sky130_fd_pr__res_high_po w=1 l=60
VR2 R2 0 0
.control
op
let r20 = 1 / i(VR1)
let r60 = 1 / i(VR2)
echo "r20_ohm = \$&r20"
echo "r60_ohm = \$&r60"
let level = v(PHIA)
set supply = "\$&level"
ac lin 1 1e6 1e6
let joined = abs(i(VA)) / (2 * pi * 1e6)
let cb = abs(i(VCB)) / (2 * pi * 1e6)
set joined = "\$&joined"
set cb = "\$&cb"
alter VPA dc = 0
alter VGA dc = \$supply
ac lin 1 1e6 1e6
let node = abs(i(VA)) / (2 * pi * 1e6)
let cs = \$joined - node
let cb = \$cb + node
echo "cs_f = \$&cs"
echo "cb_f = \$&cb"
.endc
.end}]
}

# ----------------------------------------------------------------------------
# Clocked starting state
# ----------------------------------------------------------------------------
# The core's text with the averaged kit resistor joined from node A to VSS.
# The sky130 mismatch draws follow the order of the devices, so the resistor
# goes in as the core's last element, where the core's own devices keep the
# draws that they take in the clocked netlist. The array stays in place,
# since a bank at DC is only capacitance on node A.
proc averaged::with_resistor {coreText length} {
    if {![string is double -strict $length] || $length <= 0} {
        error "averaged resistor length '$length' is not a positive number"
    }
    set line [format "XAVG A VSS VSS sky130_fd_pr__res_high_po w=1 l=%.3f" $length]
    set count [regsub -all -nocase -line {^(\s*\.ends\s+etamir_core\M.*)$} $coreText \
        "$line\n\\1" joined]
    if {$count != 1} {
        error "netlist holds $count ends of etamir_core, not one"
    }
    return $joined
}

# Node A just after a handover: the arriving bank, discharged, shares the
# charge of CB, which held the top of the sawtooth. The loop holds the mean
# of the sawtooth, so the low point is 2 Va CB / (2 CB + Cs).
proc averaged::low_point {average cb cs} {
    foreach {name value} [list average $average cb $cb cs $cs] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sawtooth low point: $name '$value' is not a positive number"
        }
    }
    return [expr {2.0 * $average * $cb / (2.0 * $cb + $cs)}]
}

# Whether node lies inside one of the instances named in free, under prefix
proc averaged::inside {node prefix free} {
    foreach instance $free {
        if {[string match -nocase "${prefix}${instance}.*" $node]} {
            return 1
        }
    }
    return 0
}

# Turns the node voltages that ngspice prints after "print all" into .ic
# lines for the nodes under prefix. Nodes inside the instances named in
# free (the array and the averaged resistor) are left to the initial
# operating point, and nodes in fixed take the value given instead.
proc averaged::initial_conditions {text prefix {free {xsc xavg}} {fixed {}}} {
    set lines {}
    set seen {}
    set escaped [string map {. \\.} $prefix]
    foreach line [split $text "\n"] {
        if {![regexp "^\\s*(${escaped}\[^\\s=#\]+)\\s*=\\s*(\\S+)\\s*\$" $line -> node value]} {
            continue
        }
        if {[averaged::inside $node $prefix $free]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "node $node reads '$value' at the averaged operating point"
        }
        set key [string tolower $node]
        if {[dict exists $fixed $key]} {
            set value [dict get $fixed $key]
            lappend seen $key
        }
        lappend lines ".ic v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "no node under $prefix in the averaged operating point"
    }
    foreach key [dict keys $fixed] {
        if {$key ni $seen} {
            error "node $key is not in the averaged operating point"
        }
    }
    return [join $lines "\n"]
}

# Names of the nodes under prefix in a printed operating point, those
# inside the instances named in free left out
proc averaged::node_names {text prefix free} {
    set names {}
    set escaped [string map {. \\.} $prefix]
    foreach line [split $text "\n"] {
        if {![regexp "^\\s*(${escaped}\[^\\s=#\]+)\\s*=" $line -> node]} {
            continue
        }
        if {![averaged::inside $node $prefix $free]} {
            lappend names $node
        }
    }
    if {[llength $names] == 0} {
        error "no node under $prefix in the operating point"
    }
    return $names
}

# The value of one node in the printed operating point
proc averaged::node_value {text node} {
    set escaped [string map {. \\.} $node]
    set count [regexp -all -nocase -line "^\\s*${escaped}\\s*=" $text]
    if {$count != 1 ||
        ![regexp -nocase -line "^\\s*${escaped}\\s*=\\s*(\\S+)\\s*\$" $text -> value] ||
        ![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "averaged operating point holds no single value of $node"
    }
    return $value
}
