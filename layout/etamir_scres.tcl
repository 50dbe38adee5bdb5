# ============================================================================
# etamir_scres.tcl    Magic layout of the two-bank capacitor array
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------
set pitchX      2.8      ;# unit column pitch, two track slots per channel
set pitchY      2.5      ;# unit row pitch
set rows        8        ;# active rows; the ring adds one above and below
set ringColumn  19       ;# column 0 in the middle, 18 active on each side
set unitSide    1.62     ;# 6.25 fF
set halfSide    1.1      ;# 3.125 fF
set plateSide   5.95     ;# 75 fF
set plateGrid   8.2      ;# plate columns
set plateRow    7.46     ;# plate rows
set plateStart  58.6     ;# first plate column from the array centre
set slot        1.08     ;# track centre from its column centre
set track       0.33
set busPitch    0.8      ;# bus to shield, via3 pads 0.3 clear
set groupGap    2.5      ;# between the two banks' groups
set busWidth    0.3
set gatePitch   0.6

# Switch row levels, from the gate contacts up; the node A line runs
# between the two plate-node lines so that both see it alike
set yGate   0.0
set yTap    5.1
set yTConn  5.9
set yLinePA 6.6
set yLineA  7.3
set yLinePB 8.0
set yStack  8.8
set yLocal  9.6   ;# plane under the cells beside the switches
set yBus0   23.2
set yBottom -8.0

# ----------------------------------------------------------------------------
# Paint helpers
# ----------------------------------------------------------------------------
proc to_internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set left   [to_internal [expr {min($x1, $x2)}]]
    set right  [to_internal [expr {max($x1, $x2)}]]
    set bottom [to_internal [expr {min($y1, $y2)}]]
    set top    [to_internal [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between two layers at one point; pads meet the enclosure and
# minimum-area rules of each level.
proc via_stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set pads   {li 0.23 m1 0.32 m2 0.4 m3 0.5 m4 0.33}
    set cuts   {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    for {set level $first} {$level <= $last} {incr level} {
        set metal [lindex $levels $level]
        paint_square $metal $x $y [dict get $pads $metal]
    }
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex [dict keys $cuts] $level]
        paint_square $cut $x $y [dict get $cuts $cut]
    }
}

proc paint_vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc paint_hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------
# The generator's bottom-plate contact is removed from every capacitor
# cell, because the metal 3 plane ties all bottom plates to VSS. The top
# contact is cut to a 0.5 um strip down the middle (coverage in percent),
# which keeps metal 4 off the bottom plate and is as wide as a strap.
proc capacitor_cell {name side coverage} {
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side wmin 1.0 lmin 1.0 ccov $coverage]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    box values -20000 -20000 20000 20000
    select area mimcap
    set body [select bbox]
    select clear
    set edge [expr {[lindex $body 2] + 40}]
    box values $edge -20000 20000 20000
    erase via3
    erase m4
    return [list [expr {-([lindex $body 0] + [lindex $body 2]) / 2}] \
        [expr {-([lindex $body 1] + [lindex $body 3]) / 2}]]
}

proc transistor_cell {name width} {
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $width l 0.15 guard 0 topc 0]]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
    box values -20000 -20000 20000 20000
    select area pc
    set contact [select bbox]
    box values -20000 -20000 0 20000
    select area ndiffc
    set pin [select bbox]
    select clear
    set gateY [expr {([lindex $contact 1] + [lindex $contact 3]) / 2}]
    # pin x and the pin contact's top, both from the gate contact centre
    return [list [expr {-([lindex $pin 0] + [lindex $pin 2]) / 2 / 200.0}] \
        [expr {([lindex $pin 3] - $gateY) / 200.0}] $gateY]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
proc draw_layout {} {
    foreach name {pitchX pitchY rows ringColumn unitSide halfSide plateSide
                  plateGrid plateRow plateStart slot track busPitch busWidth groupGap
                  gatePitch
                  yGate yTap yTConn yLineA yLinePA yLinePB yStack yBus0 yBottom
                  yLocal
                  out} {
        upvar #0 $name $name
    }

    snap internal
    drc off
    file mkdir $out
    # a stale .mag beside the output would be loaded in place of a new cell
    foreach stale [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
        file delete $stale
    }
    cd $out

    set offset(unit)  [capacitor_cell etamir_scres_unit  $unitSide  40]
    set offset(half)  [capacitor_cell etamir_scres_half  $halfSide  70]
    set offset(plate) [capacitor_cell etamir_scres_plate $plateSide 8]
    foreach width {0.42 0.75 1.5 2 3 4} {
        set cell etamir_scres_nfet_[string map {. p} $width]
        set device($width) [concat $cell [transistor_cell $cell $width]]
    }

    load etamir_scres -silent
    box values 0 0 0 0

    # ------------------------------------------------------------------------
    # Bus rows, bottom up
    # ------------------------------------------------------------------------
    # Each bank's buses lie between shield lines of its own plate node, over
    # a metal 2 plane of the same node. Beside another bit's bus or over the
    # substrate, each bus carried about 17 fF that counted only while its
    # bit was on, the same for every bit, and the array lost its binary
    # steps. Against its own plate node that charge never moves. The two
    # plate nodes stay apart, because charge between them moves twice in
    # every period.
    set busOrder {T4A T5A T6A T3A T4B T5B T6B T3B}
    set shields {}
    set strips {}
    set bankBefore ""
    set y [expr {$yBus0 - $busPitch}]
    foreach net $busOrder {
        regexp {^T[H0-9]([AB])} $net -> bank
        if {$bank ne $bankBefore} {
            set y [expr {$y + ($bankBefore eq "" ? $busPitch : $groupGap)}]
            lappend shields $y $bank
            set busY(P$bank) $y
        }
        set lower $y
        set y [expr {$y + $busPitch}]
        set busY($net) $y
        set vias($net) {}
        set y [expr {$y + $busPitch}]
        lappend shields $y $bank
        lappend strips $lower $y $bank
        set busY(P$bank) $y
        set bankBefore $bank
    }
    set vias(PA) {}
    set vias(PB) {}
    set yBusTop [expr {$y + $busWidth / 2}]

    # Array rows: the lowest capacitor clears the buses by the MIM rule to
    # unrelated metal 3 (1.34 um).
    set capBottom [expr {$yBusTop + 2.0}]
    set yRow0 [expr {$capBottom + $unitSide / 2 + $pitchY}]
    set plateBottom [expr {$capBottom + $plateSide / 2}]
    set capTop [expr {$plateBottom + 3 * $plateRow + $plateSide / 2}]
    set planeBottom [expr {$yBusTop + $busPitch - $busWidth + 0.6}]
    set planeTop [expr {$capTop + 0.3}]
    set planeEdge [expr {$plateStart + 3 * $plateGrid + $plateSide / 2 + 2.2}]

    # ------------------------------------------------------------------------
    # Unit grid
    # ------------------------------------------------------------------------
    # Bits 0 to 2 and the half unit sit beside their own switches (see
    # the switch row), so columns -3 to 3 hold dummies. Columns -4 and 4
    # hold bit 3, split between the banks so that each bank's cells have the
    # array's centroid. Columns 5 to 18 of each side hold whole columns of
    # bits 4 to 6, MSBs outside, mirrored about the centre.
    set centre {
        -4 {0 T3A 1 T3A 6 T3A 7 T3A 2 T3B 3 T3B 4 T3B 5 T3B}
         4 {0 T3B 1 T3B 6 T3B 7 T3B 2 T3A 3 T3A 4 T3A 5 T3A}
    }
    set outerNet {-4 T3A 4 T3B}
    set small {THA THB T0A1 T0A2 T0B1 T0B2}
    set local {THA THB T0A1 T0A2 T0B1 T0B2 T1A T1B T2A T2B}
    set topRow [expr {$rows - 1}]

    for {set column -$ringColumn} {$column <= $ringColumn} {incr column} {
        set side [expr {$column < 0 ? -1 : 1}]
        set x [expr {$column * $pitchX}]
        set outerSlot [expr {$x + $side * $slot}]
        set innerSlot [expr {$x - $side * $slot}]
        set nets {}
        if {abs($column) == $ringColumn} {
        } elseif {abs($column) <= 4} {
            if {[dict exists $centre $column]} {
                set nets [dict get $centre $column]
            }
        } else {
            # banks run A B, A B B A and A B B A A B B A outwards, so
            # fewer columns face a column of the other bank
            set position [expr {abs($column) - 5}]
            if {$position < 2} {
                set bit 4
            } elseif {$position < 6} {
                set bit 5
                incr position -2
            } else {
                set bit 6
                incr position -6
            }
            set bank [expr {$position % 4 in {0 3} ? "A" : "B"}]
            for {set row 0} {$row < $rows} {incr row} {
                lappend nets $row T$bit$bank
            }
        }

        for {set row -1} {$row <= $rows} {incr row} {
            set y [expr {$yRow0 + $row * $pitchY}]
            set net ""
            if {[dict exists $nets $row]} {
                set net [dict get $nets $row]
            }
            set kind unit
            box values 0 0 0 0
            getcell etamir_scres_$kind child 0 0 parent \
                [expr {[to_internal $x] + [lindex $offset($kind) 0]}] \
                [expr {[to_internal $y] + [lindex $offset($kind) 1]}]
            if {$net eq ""} {
                # dummy: top plate to the plane through the gap below
                paint_vline m4 $x [expr {$y - 1.415}] [expr {$y - 0.6}] $track
                paint_square via3 $x [expr {$y - 1.25}] 0.32
            }
        }

        if {abs($column) > 4 && abs($column) < $ringColumn} {
            # whole column: strap over the pads, jog to the outer slot
            set net [dict get $nets 0]
            paint_vline m4 $x [expr {$yRow0 - 1.05}] \
                [expr {$yRow0 + $topRow * $pitchY}] 0.5
            paint_rect m4 $x [expr {$yRow0 - 1.05}] \
                [expr {$outerSlot + $side * $track / 2}] [expr {$yRow0 - 0.4}]
            paint_vline m4 $outerSlot [expr {$busY($net) - 0.165}] \
                [expr {$yRow0 - 0.4}] $track
            lappend vias($net) $outerSlot
        } elseif {abs($column) == 4} {
            # mixed column: each net has its own slot and stubs
            set outer [dict get $outerNet $column]
            foreach net [lsort -unique [dict values $nets]] {
                set slotX [expr {$net eq $outer ? $outerSlot : $innerSlot}]
                set top -1e9
                dict for {row cellNet} $nets {
                    if {$cellNet ne $net} continue
                    set y [expr {$yRow0 + $row * $pitchY}]
                    paint_rect m4 $x [expr {$y - 0.2}] \
                        [expr {$slotX + ($slotX > $x ? 1 : -1) * $track / 2}] \
                        [expr {$y + 0.2}]
                    set top [expr {max($top, $y + 0.2)}]
                }
                paint_vline m4 $slotX [expr {$busY($net) - 0.165}] $top $track
                lappend vias($net) $slotX
            }
        }
    }

    # ------------------------------------------------------------------------
    # Fixed plates, four by four at each end
    # ------------------------------------------------------------------------
    # Each plate column belongs to one bank and is strapped over its pads.
    # The columns run A B B A on the left and B A A B on the right, so both
    # banks have the array's centroid and the same spread.
    foreach side {-1 1} banks {{A B B A} {B A A B}} {
        for {set j 0} {$j < 4} {incr j} {
            set x [expr {$side * ($plateStart + $j * $plateGrid)}]
            set net P[lindex $banks $j]
            for {set row 0} {$row < 4} {incr row} {
                set y [expr {$plateBottom + $row * $plateRow}]
                box values 0 0 0 0
                getcell etamir_scres_plate child 0 0 parent \
                    [expr {[to_internal $x] + [lindex $offset(plate) 0]}] \
                    [expr {[to_internal $y] + [lindex $offset(plate) 1]}]
            }
            paint_vline m4 $x [expr {$busY($net) - 0.165}] \
                [expr {$plateBottom + 3 * $plateRow}] 0.5
            lappend vias($net) $x
        }
    }

    # Bottom-plate plane
    paint_rect m3 [expr {-$planeEdge}] $planeBottom $planeEdge $planeTop

    # ------------------------------------------------------------------------
    # Switch row
    # ------------------------------------------------------------------------
    # Each entry: x, width, gate, inner pin, outer pin (inner faces the
    # centre). Bit 0 and the half unit sit at a 1.4 um pitch near the
    # centre, the rest at the array's column centres. Bits 0 to 2 and the
    # half unit have their cells in a column right above their series
    # switch, because their drops through the array's narrow slots carried
    # 7 to 13 fF each that counted only while the bit was on. These bits are
    # too small for gradients to matter.
    set switches {}
    set yLocalCell [expr {$yLocal + 2.0}]
    set yLocalTop  [expr {$yLocalCell + 3 * $pitchY + 1.4}]
    set localEdge  19.8
    foreach side {-1 1} own {A B} cluster {{THA T0A1 T0A2} {THB T0B1 T0B2}} {
        set position 0.7
        foreach net $cluster {
            regexp {^T[H0]([AB])} $net -> bank
            set gate [expr {[string index $net 1] eq "H" ? "HALF" : "CODE0"}]
            lappend switches [list [expr {$side * $position}] 0.42 $gate \
                P$bank $net]
            lappend switches [list [expr {$side * ($position + 1.4)}] 0.42 \
                GND$bank $net VSS]
            set position [expr {$position + 2.8}]
        }

        set column 4
        foreach bit {1 2 3 4 5 6} width {0.42 0.42 0.75 1.5 3 3} {
            set net T$bit$own
            set fingers [expr {$bit == 6 ? 2 : 1}]
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend switches [list [expr {$side * $column * $pitchX}] \
                    $width CODE$bit P$own $net]
                incr column
            }
            lappend switches [list [expr {$side * $column * $pitchX}] \
                0.42 GND$own $net VSS]
            incr column
        }
        lappend switches [list [expr {$side * $column * $pitchX}] 2 \
            GND$own P$own VSS]
        incr column
        for {set finger 0} {$finger < 4} {incr finger} {
            lappend switches [list [expr {$side * $column * $pitchX}] 4 \
                PHI$own P$own A]
            incr column
        }
    }

    set gateRows {GNDA GNDB PHI CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 HALF}
    foreach gate $gateRows {
        set gateTaps($gate) {}
    }
    set lineTaps(A) {}
    set lineTaps(PA) {}
    set lineTaps(PB) {}
    set lineY(A)  $yLineA
    set lineY(PA) $yLinePA
    set lineY(PB) $yLinePB

    set previous ""
    foreach entry $switches {
        lassign $entry x width gate inner outer
        lassign $device($width) cell pinX pinTop gateOffset
        set side [expr {$x < 0 ? -1 : 1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [to_internal $x] \
            [expr {[to_internal $yGate] - $gateOffset}]
        set innerX [expr {$x - $side * $pinX}]
        set outerX [expr {$x + $side * $pinX}]
        set pinY [expr {$yGate + $pinTop - 0.1}]

        # gate to its row below
        set row [lsearch $gateRows [string map {PHIA PHI PHIB PHI} $gate]]
        set rowY [expr {$yGate - 1.0 - $row * $gatePitch}]
        paint_vline m1 $x $rowY $yGate 0.23
        via_stack $x $rowY m1 m2
        lappend gateTaps([lindex $gateRows $row]) [list $x $gate]

        # pins
        foreach pin [list $inner $outer] pinAt [list $innerX $outerX] {
            if {$pin eq "VSS"} {
                paint_vline li $pinAt $pinY [expr {$yTap + 0.1}] 0.17
            } elseif {$pin in {A PA PB}} {
                paint_vline m1 $pinAt $pinY $lineY($pin) 0.23
                via_stack $pinAt $lineY($pin) m1 m2
                lappend lineTaps($pin) $pinAt
            } elseif {$pin eq $inner} {
                # grounding switch: meets its series switch at yTConn
                paint_vline m1 $pinAt $pinY $yTConn 0.23
                paint_hline m1 $yTConn $pinAt $previous 0.23
            } elseif {$pin in $local} {
                # series switch: stack up into its own cells above it
                paint_vline m1 $pinAt $pinY $yStack 0.23
                via_stack $pinAt $yStack m1 m4
                set kind [expr {$pin in $small ? "half" : "unit"}]
                set count [dict get {H 1 0 1 1 2 2 4} [string index $pin 1]]
                # bank B's half cells a row up, clear of bank A's at the centre
                set first [expr {$pin in {THB T0B1 T0B2} ? 1 : 0}]
                for {set cell $first} {$cell < $first + $count} {incr cell} {
                    set y [expr {$yLocalCell + $cell * $pitchY}]
                    box values 0 0 0 0
                    getcell etamir_scres_$kind child 0 0 parent \
                        [expr {[to_internal $pinAt] + [lindex $offset($kind) 0]}] \
                        [expr {[to_internal $y] + [lindex $offset($kind) 1]}]
                }
                paint_vline m4 $pinAt [expr {$yStack - 0.165}] [expr {$y + 0.2}] $track
                set previous $pinAt
            } else {
                # series switch: stack up to the net's drop
                paint_vline m1 $pinAt $pinY $yStack 0.23
                via_stack $pinAt $yStack m1 m4
                paint_vline m4 $pinAt [expr {$yStack - 0.165}] \
                    [expr {$busY($pin) + 0.165}] $track
                lappend vias($pin) $pinAt
                set previous $pinAt
            }
        }
    }

    # Bottom-plate plane of the cells beside the switches, tied to the VSS
    # drops at x = +/-8.4
    paint_rect m3 [expr {-$localEdge}] $yLocal $localEdge $yLocalTop
    foreach x {-8.4 8.4} {
        paint_square via3 $x [expr {($yLocal + $yLocalTop) / 2}] 0.32
    }

    # Plate-node drops from the buses to the lines
    foreach net {PA PB} columns {{-5 -13} {5 13}} {
        foreach column $columns {
            set x [expr {$column * $pitchX}]
            paint_vline m4 $x [expr {$lineY($net) - 0.165}] \
                [expr {$busY($net) + 0.165}] $track
            via_stack $x $lineY($net) m2 m4
            lappend vias($net) $x
            lappend lineTaps($net) $x
        }
    }

    # Lines of node A and the plate nodes
    foreach net {A PA PB} {
        set taps [lsort -real $lineTaps($net)]
        paint_hline m2 $lineY($net) [expr {[lindex $taps 0] - 0.2}] \
            [expr {[lindex $taps end] + 0.2}] 0.3
    }

    # ------------------------------------------------------------------------
    # Buses
    # ------------------------------------------------------------------------
    set busLeft 0
    set busRight 0
    foreach net [array names vias] {
        set left  [tcl::mathfunc::min {*}$vias($net)]
        set right [tcl::mathfunc::max {*}$vias($net)]
        paint_hline m3 $busY($net) [expr {$left - 0.25}] [expr {$right + 0.25}] \
            $busWidth
        foreach x $vias($net) {
            paint_square m3 $x $busY($net) 0.5
            paint_square via3 $x $busY($net) 0.32
        }
        set busLeft [expr {min($busLeft, $left - 0.25)}]
        set busRight [expr {max($busRight, $right + 0.25)}]
    }

    # Shields and strips, combed in from the left for bank A and from the
    # right for bank B, each comb joined by its own metal 2 spine
    set left [expr {$busLeft - 1.0}]
    set right [expr {$busRight + 1.0}]
    set spine(A) [list [expr {$left - 1.0}] [expr {$left - 0.5}]]
    set spine(B) [list [expr {$right + 0.5}] [expr {$right + 1.0}]]
    set reach(A) [list [expr {$left - 1.0}] $right]
    set reach(B) [list $left [expr {$right + 1.0}]]
    foreach {y bank} $shields {
        lassign $reach($bank) from to
        paint_hline m3 $y $from $to $busWidth
        set x [expr {([lindex $spine($bank) 0] + [lindex $spine($bank) 1]) / 2}]
        paint_square m3 $x $y 0.5
        paint_square via2 $x $y 0.28
    }
    foreach {bottom top bank} $strips {
        lassign $reach($bank) from to
        paint_rect m2 $from [expr {$bottom - 0.15}] $to [expr {$top + 0.15}]
    }
    foreach bank {A B} {
        lassign $spine($bank) from to
        paint_rect m2 $from [expr {$yBus0 - 0.15}] $to $yBusTop
    }

    # ------------------------------------------------------------------------
    # Gate rows and the substrate tap
    # ------------------------------------------------------------------------
    set ports {
        GNDA -9.8 PHIA -12.6 CODE0 -15.4 CODE2 -18.2 CODE4 -21.0 CODE6 -23.8
        GNDB  9.8 PHIB  12.6 CODE1  15.4 CODE3  18.2 CODE5  21.0 HALF  23.8
    }
    foreach {port x} $ports {
        set row [lsearch $gateRows [string map {PHIA PHI PHIB PHI} $port]]
        lappend gateTaps([lindex $gateRows $row]) [list $x $port]
    }
    foreach gate $gateRows {
        set row [lsearch $gateRows $gate]
        set rowY [expr {$yGate - 1.0 - $row * $gatePitch}]
        # PHIA and PHIB share a row, split at the centre
        foreach part {left right} {
            set xs {}
            foreach tap $gateTaps($gate) {
                lassign $tap x name
                if {$gate ne "PHI" || ($x < 0) == ($part eq "left")} {
                    lappend xs $x
                }
            }
            if {[llength $xs] == 0} continue
            paint_hline m2 $rowY [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.3
            if {$gate ne "PHI"} break
        }
    }
    foreach {port x} $ports {
        set row [lsearch $gateRows [string map {PHIA PHI PHIB PHI} $port]]
        set rowY [expr {$yGate - 1.0 - $row * $gatePitch}]
        via_stack $x $rowY m2 m3
        paint_vline m3 $x $yBottom $rowY 0.3
    }

    # Tap row: p+ strip with its local interconnect rail
    paint_rect psd -59.0 [expr {$yTap - 0.3}] 59.0 [expr {$yTap + 0.3}]
    paint_rect psc -58.8 [expr {$yTap - 0.085}] 58.8 [expr {$yTap + 0.085}]
    paint_rect li  -59.0 [expr {$yTap - 0.15}] 59.0 [expr {$yTap + 0.15}]

    # VSS: plane down to the tap rail under the dummies of columns -3 and
    # 3, clear of the bit 0 and half-unit drops
    set yPlaneVia [expr {$capBottom - 0.44}]
    foreach x {-8.4 8.4} {
        paint_vline m4 $x [expr {$yTap - 0.165}] [expr {$yPlaneVia + 0.165}] $track
        paint_square via3 $x $yPlaneVia 0.32
        via_stack $x $yTap li m4
    }
    paint_vline m3 8.4 $yBottom $yTap 0.3

    # Node A port
    via_stack 1.4 $yLineA m2 m3
    paint_vline m3 1.4 $yBottom $yLineA 0.3

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    foreach {port x} [concat $ports {A 1.4 VSS 8.4}] {
        paint_rect m3 [expr {$x - 0.15}] $yBottom [expr {$x + 0.15}] \
            [expr {$yBottom + 0.3}]
        label $port c m3
    }

    select top cell
    set area [box values]
    puts [format "etamir_scres: %.2f x %.2f um" \
        [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] \
        [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}]]

    gds write etamir_scres.gds
    if {![file exists etamir_scres.gds]} {
        error "no GDS was written"
    }
}

if {[catch draw_layout message]} {
    puts stderr "etamir_scres.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
