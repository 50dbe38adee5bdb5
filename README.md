# Etamir

Etamir is a 10 uA bias current reference macro for the SKY130 process, built for the CML drivers, CDR charge pumps and limiting amplifiers of an optical-link transceiver. Its current is set by a capacitor and the link's 20 MHz crystal clock instead of a poly resistor, which spreads by about 30%. A switched-capacitor resistor of 1/(Cs f), 25 kOhm with Cs of 2 pF, sits at node A. An error amplifier holds node A at the 0.5 V reference by driving the gate line of a cascoded PMOS mirror tree, so the tree's 20 uA reference branch carries exactly VREF Cs f. Each of four cascoded outputs copies half of it.

    Iout = VREF * Cs * f / 2

A production trim removes the roughly 15% spread of the capacitors. A StrongARM comparator compares output 0, run through a 50 kOhm precision resistor, with VREF, and a successive-approximation search sets the 7-bit code of the capacitor array.

## 1 Block diagram

    AVDD ──┬────────────────────────────────────────────┐
           │ etamir_mirror: 2 : 1 : 1 : 1 : 1, cascoded  ├──> IOUT0 ... IOUT3
           │ cascode bias and power-down                 │       │ (trim: 50 kOhm to VSS)
           └───────┬───────────────┬─────────────────────┘       │
        gate line  │               │ 20 uA                       │
           ┌───────┴──┐            ▼                             │
  VREF ───>│ (-)      │         node A ──┬── CB 10 pF            │
           │ etamir_  │(+) <────────────┤                        │
           │ ota      │                  └── etamir_scres <── phi1, phi2 <── etamir_clkgen <── CLK
           └──────────┘                        ^ CODE[6:0], HALF                (etamir_levelup)
                                               │
                 search (DVDD) <── COMP ── etamir_comparator <── RC ── IOUT0
                                  STROBE ─────────^           <── RC ── VREF

Each block is one hand-written SPICE subcircuit under cells/, and cells/etamir_core.spice joins them with CB and estimated wire loads.

| Cell | Function |
|---|---|
| etamir_clkgen | Two-phase non-overlapping clock, phi1 following the CLK high time, and the power-down enables |
| etamir_scres | 1.6 pF of fixed plates, a 7-bit array of 6.25 fF MIM units, a 3.125 fF half unit, phase and bit switches |
| etamir_ota | PMOS-input two-stage Miller OTA with degenerated input pair, its own bias and a wake-up boost |
| etamir_mirror | Reference branch, four cascoded outputs, low-voltage cascode bias, power-down |
| etamir_comparator | PMOS-input StrongARM with output latch behind two identical RC filters |
| etamir_levelup, etamir_leveldown | DVDD to AVDD and AVDD to DVDD level shifters with no static current |

## 2 Results

RESULTS_TABLE

## 3 Use

The sign-off command `signoff`, installed on the design machines, is a tool that this project needs. It runs the benches under benches/ at the corners of signoff/etamir.limits.toml and holds each figure to the specification. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The core at the typical corner, printing its four output currents:

    make typical

The test command, which builds the netlist, runs the project's own tests and then `signoff run` on each configuration in signoff/ (.ci/run calls it):

    make check

Tcl 8.6, GNU make, ngspice 45 and the SKY130 kit under PDK_ROOT are required.

## 4 Documents

doc/design_review.rst holds the review of the plan with the run that covers each finding, and doc/design_notes.rst the design failures met, each with its cause and fix.
