# ============================================================================
# etamir_scres.tcl    Magic layout of the two-bank capacitor array
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------
set pitchX       2.8      ;# cell column pitch, one switch pair a column
set pitchY       2.5      ;# unit row pitch
set cellColumns  35       ;# cell columns each side of the centre column
set unitSide     1.3      ;# 4.2 fF, a mean LSB of 6.3 fF with switches and route
set plateSide    6.09     ;# 78 fF
set plateGrid    8.2      ;# plate columns
set plateRow     7.46     ;# plate rows
set plateColumns 8        ;# each side, two plates a column
set plateStart   107.0    ;# first plate column from the array centre
set track        0.33
set gatePitch    0.6
set switchPitch  1.4      ;# series and grounding switch of one cell
set tailSlot     0.92     ;# group cell's tail from its column centre
set tailReach    2.5      ;# tail beyond the group's top unit
set shieldSlot   1.55     ;# VSS shield between columns
set unitWidth    0.42     ;# cell switches, R_on C far below 0.3 ns
set groupWidth   1.68     ;# four units, four times the unit switch
set portA        -0.3     ;# ports in the free centre column
set portVss      0.9

# Switch row levels, from the gate contacts up. The node A line runs
# between the two plate-node lines, and VSS shields close the three lines
# in, so that both plate nodes see the same neighbours.
set yGate     0.0
set yTap      5.1
set yTConn    5.9
set yShieldLo 6.3
set yLinePA   7.0
set yLineA    7.7
set yLinePB   8.4
set yShieldHi 9.1
set yStack    9.8
set yPlane    10.6   ;# bottom of the bottom-plate plane
set yRow0     12.2   ;# lowest unit row of the cells
set yBottom   -8.6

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
    foreach name {pitchX pitchY cellColumns unitSide plateSide plateGrid
                  plateRow plateColumns plateStart track gatePitch
                  switchPitch tailSlot tailReach shieldSlot unitWidth groupWidth
                  portA portVss yGate yTap yTConn yShieldLo yLinePA yLineA
                  yLinePB yShieldHi yStack yPlane yRow0 yBottom out} {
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
    set offset(plate) [capacitor_cell etamir_scres_plate $plateSide 8]
    foreach width [list $unitWidth $groupWidth 2 4] {
        set cell etamir_scres_nfet_[string map {. p} $width]
        set device($width) [concat $cell [transistor_cell $cell $width]]
    }

    load etamir_scres -silent
    box values 0 0 0 0

    # ------------------------------------------------------------------------
    # Cell plan
    # ------------------------------------------------------------------------
    # Bits with one cell a bank, and the half unit with bank B's idle dummy,
    # take the column pairs next to the centre. Every further pair of
    # columns mirrored about the centre holds two cells of one bit and one
    # bank, and the banks run A B B A outwards, so each bit of bank A shares
    # its centroid with the same bit of bank B.
    set plan {0 A 0 B  2 B 2 A  H A D B}
    set pair 0
    foreach bit {1 1 3 3 4 4 4 4 5 5 5 5 5 5 5 5
                 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6} {
        set bank [lindex {A B B A} [expr {$pair % 4}]]
        lappend plan $bit $bank $bit $bank
        incr pair
    }

    set cells {}
    set index 0
    foreach {bit bank} $plan {
        set column [expr {$index / 2 + 1}]
        set x [expr {($index % 2 ? 1 : -1) * $column * $pitchX}]
        if {$bit eq "H"} {
            set net THA
            set gate HALF
        } elseif {$bit eq "D"} {
            set net THB
            set gate VSS
        } else {
            set net T$bit$bank[incr count($bit$bank)]
            set gate CODE$bit
        }
        set units [expr {$bit in {0 1 H D} ? 1 : 4}]
        set width [expr {$units == 1 ? $unitWidth : $groupWidth}]
        lappend cells [list $x $units $bank $net $width $gate]
        set cellAt([expr {round($x / $pitchX)}]) $units
        incr index
    }

    # ------------------------------------------------------------------------
    # Unit grid
    # ------------------------------------------------------------------------
    # A cell's units stack from row 0 in its own column. Row 4, the centre
    # column, the outer columns and the rows above a one-unit cell hold
    # dummies, each tied to the plane through the gap below it. Row 0 of
    # every column faces the switch row alike, so no dummy row lies under
    # the cells, and each route rises straight into its column.
    set ring [expr {$cellColumns + 1}]
    for {set column -$ring} {$column <= $ring} {incr column} {
        set x [expr {$column * $pitchX}]
        set units 0
        if {[info exists cellAt($column)]} {
            set units $cellAt($column)
        }
        for {set row 0} {$row <= 4} {incr row} {
            set y [expr {$yRow0 + $row * $pitchY}]
            box values 0 0 0 0
            getcell etamir_scres_unit child 0 0 parent \
                [expr {[to_internal $x] + [lindex $offset(unit) 0]}] \
                [expr {[to_internal $y] + [lindex $offset(unit) 1]}]
            if {$row >= $units} {
                paint_vline m4 $x [expr {$y - 1.415}] \
                    [expr {$y - $unitSide / 2 + 0.21}] $track
                paint_square via3 $x [expr {$y - 1.25}] 0.32
            }
        }
    }

    # VSS shields between the columns, so that cells beside each other
    # couple to the plane and not to each other. Two cells of one bit
    # switch together, and their coupling never counted, while a cell
    # beside another bit kept it.
    set shieldBottom [expr {$yPlane + 0.3}]
    set shieldTop [expr {$yRow0 + 4 * $pitchY + $unitSide / 2}]
    for {set column -$ring} {$column < $ring} {incr column} {
        set x [expr {$column * $pitchX + $shieldSlot}]
        paint_vline m4 $x $shieldBottom $shieldTop $track
        foreach y [list [expr {$shieldBottom + 0.2}] [expr {$shieldTop - 0.2}]] {
            paint_square via3 $x $y 0.32
        }
    }

    # ------------------------------------------------------------------------
    # Cells
    # ------------------------------------------------------------------------
    # Every cell has the same route: its series switch's pin rises in a
    # via stack under its column and is strapped over the pads of its
    # units. The part of a unit cell's route below its plate does not grow
    # with units, so a group cell carries three more of it as a tail in the
    # slot beside its units. Without the tail every carry into bit 2 and
    # above came out short by three times that part.
    set switches {}
    foreach cell $cells {
        lassign $cell x units bank net width gate
        set seriesX [expr {$x - [lindex $device($width) 1]}]
        lappend switches [list $seriesX $width $gate line:P$bank stack:$net]
        lappend switches [list [expr {$seriesX + $switchPitch}] $width \
            GND$bank join:$x vss]
        paint_vline m4 $x [expr {$yStack - 0.165}] \
            [expr {$yRow0 + ($units - 1) * $pitchY}] 0.5
        if {$units > 1} {
            set tailX [expr {$x + $tailSlot}]
            paint_rect m4 $x [expr {$yPlane + 0.3}] \
                [expr {$tailX + $track / 2}] [expr {$yPlane + 0.7}]
            paint_vline m4 $tailX [expr {$yPlane + 0.3}] \
                [expr {$yRow0 + 3 * $pitchY + $tailReach}] $track
        }
    }

    # Bank switches beyond the outer dummy column, under the plates
    foreach side {-1 1} own {A B} {
        set column [expr {$ring + 1}]
        set entries [list [list 2 GND$own vss]]
        for {set finger 0} {$finger < 4} {incr finger} {
            lappend entries [list 4 PHI$own line:A]
        }
        foreach entry $entries {
            lassign $entry width gate outer
            set x [expr {$side * $column * $pitchX}]
            if {$side < 0} {
                lappend switches [list $x $width $gate $outer line:P$own]
            } else {
                lappend switches [list $x $width $gate line:P$own $outer]
            }
            incr column
        }
    }
    set bankEdge [expr {($ring + 6) * $pitchX}]

    # ------------------------------------------------------------------------
    # Switch row
    # ------------------------------------------------------------------------
    set gateRows {GNDA GNDB PHI CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
                  HALF VSS}
    foreach gate $gateRows {
        set gateTaps($gate) {}
    }
    foreach net {A PA PB} {
        set lineTaps($net) {}
    }
    set lineY(A)  $yLineA
    set lineY(PA) $yLinePA
    set lineY(PB) $yLinePB

    foreach entry $switches {
        lassign $entry x width gate left right
        lassign $device($width) cell pinX pinTop gateOffset
        box values 0 0 0 0
        getcell $cell child 0 0 parent [to_internal $x] \
            [expr {[to_internal $yGate] - $gateOffset}]
        set pinY [expr {$yGate + $pinTop - 0.1}]

        # gate to its row below
        set row [lsearch $gateRows [string map {PHIA PHI PHIB PHI} $gate]]
        set rowY [expr {$yGate - 1.0 - $row * $gatePitch}]
        paint_vline m1 $x $rowY $yGate 0.23
        via_stack $x $rowY m1 m2
        lappend gateTaps([lindex $gateRows $row]) $x

        # pins
        foreach pin [list $left $right] pinAt \
                [list [expr {$x - $pinX}] [expr {$x + $pinX}]] {
            lassign [split $pin :] role target
            switch $role {
                vss {
                    paint_vline li $pinAt $pinY [expr {$yTap + 0.1}] 0.17
                }
                line {
                    # plate-node pins of both banks rise to the upper
                    # line, so that each cell's top plate sees the same
                    # riser beside it in either bank
                    set top [expr {$target eq "A" ? $yLineA : $yLinePB}]
                    paint_vline m1 $pinAt $pinY $top 0.23
                    via_stack $pinAt $lineY($target) m1 m2
                    lappend lineTaps($target) $pinAt
                }
                stack {
                    paint_vline m1 $pinAt $pinY $yStack 0.23
                    via_stack $pinAt $yStack m1 m4
                }
                join {
                    paint_vline m1 $pinAt $pinY $yTConn 0.23
                    paint_hline m1 $yTConn $target $pinAt 0.23
                }
            }
        }
    }

    # ------------------------------------------------------------------------
    # Fixed plates, two by eight at each end
    # ------------------------------------------------------------------------
    # Each plate column belongs to one bank and is strapped over its pads
    # down to its bank's line. The columns run A B B A A B B A on the left
    # and the reverse on the right, so both banks have the array's centroid.
    set yPlate0 [expr {$yPlane + 0.4 + $plateSide / 2}]
    foreach side {-1 1} banks {{A B B A A B B A} {B A A B B A A B}} {
        for {set j 0} {$j < $plateColumns} {incr j} {
            set x [expr {$side * ($plateStart + $j * $plateGrid)}]
            set net P[lindex $banks $j]
            for {set row 0} {$row < 2} {incr row} {
                set y [expr {$yPlate0 + $row * $plateRow}]
                box values 0 0 0 0
                getcell etamir_scres_plate child 0 0 parent \
                    [expr {[to_internal $x] + [lindex $offset(plate) 0]}] \
                    [expr {[to_internal $y] + [lindex $offset(plate) 1]}]
            }
            paint_vline m4 $x $lineY($net) [expr {$yPlate0 + $plateRow}] 0.5
            via_stack $x $lineY($net) m2 m4
            lappend lineTaps($net) $x
        }
    }

    # Bottom-plate plane
    set planeEdge [expr {$plateStart + ($plateColumns - 1) * $plateGrid \
        + $plateSide / 2 + 2.2}]
    set planeTop [expr {max($yRow0 + 4 * $pitchY + $unitSide / 2,
        $yPlate0 + $plateRow + $plateSide / 2) + 0.3}]
    paint_rect m3 [expr {-$planeEdge}] $yPlane $planeEdge $planeTop

    # Lines of node A and the plate nodes, with their shields
    set lineLeft 0
    set lineRight 0
    foreach net {A PA PB} {
        set taps [lsort -real $lineTaps($net)]
        paint_hline m2 $lineY($net) [expr {[lindex $taps 0] - 0.2}] \
            [expr {[lindex $taps end] + 0.2}] 0.3
        set lineLeft [expr {min($lineLeft, [lindex $taps 0] - 0.2)}]
        set lineRight [expr {max($lineRight, [lindex $taps end] + 0.2)}]
    }
    foreach y [list $yShieldLo $yShieldHi] {
        paint_hline m2 $y [expr {$lineLeft - 0.5}] [expr {$lineRight + 0.5}] 0.3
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
        lappend gateTaps([lindex $gateRows $row]) $x
    }
    lappend gateTaps(VSS) $portVss
    foreach gate $gateRows {
        set row [lsearch $gateRows $gate]
        set rowY [expr {$yGate - 1.0 - $row * $gatePitch}]
        # PHIA and PHIB share a row, split at the centre
        foreach part {left right} {
            set xs {}
            foreach x $gateTaps($gate) {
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
    paint_rect psd [expr {-$bankEdge}] [expr {$yTap - 0.3}] $bankEdge \
        [expr {$yTap + 0.3}]
    paint_rect psc [expr {0.2 - $bankEdge}] [expr {$yTap - 0.085}] \
        [expr {$bankEdge - 0.2}] [expr {$yTap + 0.085}]
    paint_rect li  [expr {-$bankEdge}] [expr {$yTap - 0.15}] $bankEdge \
        [expr {$yTap + 0.15}]

    # VSS: tap rail, plane, line shields, the dummy's gate row and the
    # port, all in the free centre column
    set yPlaneVia [expr {$yPlane + 0.4}]
    via_stack $portVss $yTap li m4
    paint_vline m4 $portVss [expr {$yTap - 0.165}] [expr {$yPlaneVia + 0.165}] \
        $track
    paint_square via3 $portVss $yPlaneVia 0.32
    set rowY [expr {$yGate - 1.0 - [lsearch $gateRows VSS] * $gatePitch}]
    foreach y [list $rowY $yShieldLo $yShieldHi] {
        via_stack $portVss $y m2 m3
    }
    paint_vline m3 $portVss $yBottom $yShieldHi 0.3

    # Node A port
    via_stack $portA $yLineA m2 m3
    paint_vline m3 $portA $yBottom $yLineA 0.3

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    foreach {port x} [concat $ports [list A $portA VSS $portVss]] {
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
