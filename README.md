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

Every figure below comes from the whole `signoff run signoff/etamir.toml` that `.ci/run` made on a clean clone of commit b4fe822, and every one of them is from the schematic, since no layout is drawn yet. Each row is taken at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low) unless it says otherwise, and the worst value is given with its corner.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output after trim, 27 C and 1.8 V | +/-1% | -0.18% (code 16) | slow_cold | met |
| Output after trim, 10 mismatch samples | +/-1% | +0.28% | tt, sample 1 | met |
| Drift with code 64 held, AVDD, temperature, vout | +/-1.5% | -0.42% | slow_cold | met |
| Output ripple at 20 MHz, vout 0.2 and 1.0 V | 2% p-p | 0.12% | slow_cold | met |
| Wake-up from power-down release to 1% | 20 us | 8.3 us | slow_cold | met |
| AVDD power-down current, clock stopped | 1 uA | 0.007 uA | fast_hot | met |
| Active AVDD current, outputs included | 200 uA | 105 uA | tt only | met |
| Loop phase margin, codes 0 and 127 | 55 deg | 58.2 deg | fast_hot, code 0 | met |
| Comparator offset, 30 samples | 1 mV sigma | 0.50 mV | tt | met |
| Every output after a supply ramp, code 64 | 7.5 to 12.5 uA | 11.81 uA | slow_cold | met |
| Every output at code 64 | 9.5 to 10.5 uA | 10.24 uA | tt only | met |
| Every output at code 64 | 7.5 to 12.5 uA | 8.79 to 11.81 uA | all | met |
| Every output, clock not yet running (project row) | 0.1 uA | 0.004 uA | slow_cold | met |
| Every output after a late clock (project row) | 7.5 to 12.5 uA | 11.81 uA | slow_cold | met |
| Output 0 at 45% and 55% CLK duty (project row) | +/-0.4% | +0.93% | tt only | not met, listed |
| Temperature drift, box method (stretch) | 50 ppm/C | 5.7 ppm/C | slow_cold | met |
| Output-to-output mismatch, 30 samples (stretch) | 0.3% sigma | 0.32% | tt | not met |
| Model agreement, search accuracy | 0.5%, 1 code | | | not built, listed |
| Trim logic bench, reset test, flow | | | | not built, listed |

The trimmed codes are 56 at tt, 16 at slow_cold and 112 at fast_hot, which leaves 15 or more codes of range at each end. The step at the trimmed code is 0.44%, 0.54% and 0.37% of output. In that run the drift rows held code 64, because the drift bench does not run the search yet. signoff/pending lists every row and part that is not met or not built, with its reason.

## 3 Use

The sign-off command `signoff`, installed on the design machines, is a tool that this project needs. It runs the benches under benches/ at the corners of signoff/etamir.limits.toml and holds each figure to the specification. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The core at the typical corner, printing its four output currents:

    make typical

The test command, which builds the netlist, runs the project's own tests and then `signoff run` on each configuration in signoff/ (.ci/run calls it):

    make check

Tcl 8.6, GNU make, ngspice 45 and the SKY130 kit under PDK_ROOT are required.

## 4 Documents

doc/design_review.rst holds the review of the plan with the run that covers each finding, and doc/design_notes.rst the design failures met, each with its cause and fix.
