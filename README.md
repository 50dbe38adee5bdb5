# Etamir

Etamir is a 10 uA bias current reference macro for the SKY130 process, built for the CML drivers, CDR charge pumps and limiting amplifiers of an optical-link transceiver. Its current is set by a capacitor and the link's 20 MHz crystal clock instead of a poly resistor, which spreads by about 30%. A switched-capacitor resistor of two equal banks sits at node A. A toggle stage divides CLK by two on its rising edges, and each bank in turn joins node A for one whole CLK period while the other is grounded, so only rising edges time the transfer and the current does not follow the CLK duty cycle. An error amplifier holds node A at the 0.5 V reference by driving the gate line of a cascoded PMOS mirror tree, so the tree's 20 uA reference branch carries the current that the banks take away. Each of four cascoded outputs copies half of it.

    Iout = VREF * Cs * f / (2 (1 - Cs / (2 (CB + Cs))))

The factor in the denominator, about 1.08, is a ratio of MIM capacitors. It comes from each bank leaving with node A's value at the end of its period, half a sawtooth above the average that the loop holds. A production trim removes the roughly 15% spread of the capacitors. A StrongARM comparator compares output 0, run through a 50 kOhm precision resistor, with VREF, and a successive-approximation search sets the 7-bit code of both banks. A half-unit capacitor in each bank is out during the search and in after it, so the search rounds instead of truncating.

The error amplifier's second stage is a PMOS driver from AVDD, so above the dominant pole its Miller capacitor ties the gate line to AVDD and supply ripple does not reach the outputs' V_GS.

## 1 Block diagram

    AVDD ──┬────────────────────────────────────────────┐
           │ etamir_mirror: 2 : 1 : 1 : 1 : 1, cascoded  ├──> IOUT0 ... IOUT3
           │ cascode bias and power-down                 │       │ (trim: 50 kOhm to VSS)
           └───────┬───────────────┬─────────────────────┘       │
        gate line  │               │ 20 uA                       │
           ┌───────┴──┐            ▼                             │
  VREF ───>│ (-)      │         node A ──┬── CB 10 pF            │
           │ etamir_  │(+) <────────────┤                        │
           │ ota      │                  └── etamir_scres, banks A and B <── PHIA, PHIB, GNDA, GNDB
           └──────────┘                        ^ CODE[6:0], HALF           <── etamir_clkgen (CLK / 2)
                                               │                                <── CLK (etamir_levelup)
                 search (DVDD) <── COMP ── etamir_comparator <── RC ── IOUT0
                                  STROBE ─────────^           <── RC ── VREF

Each block is one hand-written SPICE subcircuit under cells/, and cells/etamir_core.spice joins them with CB and estimated wire loads. The array etamir_scres is drawn in Magic by layout/etamir_scres.tcl, and every bench of the core simulates its extraction in place of the schematic.

| Cell | Function |
|---|---|
| etamir_clkgen | Toggle stage dividing CLK by two on its rising edges, matched series-phase drivers, grounding phases with the non-overlap gaps, power-down enables |
| etamir_scres | Two banks, each with a 16/0.15 series switch, 1.2 pF of fixed plates and a 7-bit array of 6.25 fF MIM units. Bits 3 to 6 lie in a common-centroid grid with dummies, and bits 0 to 2 sit beside their switches. Bit 0 and the half unit are built from 3.125 fF half cells, and each bit and half cell has its own switch pair |
| etamir_ota | PMOS-input two-stage Miller OTA, folded first stage, PMOS driver from AVDD with a cascoded NMOS sink, own bias and a wake-up boost |
| etamir_mirror | Reference branch, four cascoded outputs, low-voltage cascode bias, power-down |
| etamir_comparator | PMOS-input StrongARM with output latch behind two identical RC filters |
| etamir_levelup, etamir_leveldown | DVDD to AVDD and AVDD to DVDD level shifters with no static current |

The drawn array measures 176.8 by 77.3 um. The picture below is made by layout/etamir_scres_png.py from the GDS that the build writes.

![etamir_scres layout](doc/etamir_scres_layout.png)

## 2 Results

Every figure below comes from the whole `signoff run signoff/etamir.toml` that `.ci/run` made on a clean clone of commit 66ba8e7, which ended SIGNOFF FAIL because five rows that it missed were not yet listed in signoff/pending; they are listed now. The table is the one that run wrote to build/signoff/etamir/spec/table.md. Every figure is from the schematic of the core's blocks with the extracted etamir_scres in place of its schematic. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low), and each row gives its worst value with the corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 0 at the searched code against 10 uA | at least -1, at most 1 | 2.015 | % | slow_cold dvdd=1.8 temp=27 vdd=1.8 | -0.5757 | 2.015 | missed on the schematic |
| output 0 at the searched code, fixed-seed mismatch run | at least -1, at most 1 | -0.7408 | % | tt dvdd=1.8 temp=27 vdd=1.8 sample 3 | -0.7408 | 0.738 | met on the schematic |
| code held, AVDD 1.62-1.98 V, -40 to 105 C, output 0.2-1.0 V | at least -1.5, at most 1.5 |  | % |  |  |  | not measured |
| model against transistors at the searched code | at least -0.5, at most 0.5 |  | % |  |  |  | not measured |
| search logic against the best code on the model | at most 1 |  | codes |  |  |  | not measured |
| StrongARM input-referred offset | at most 1 | 0.3543 | mV | tt, sigma of 30 samples | 0.3543 | 0.3543 | met on the schematic |
| 20 MHz output ripple, every output | at most 2 | 1.889 | % p-p | fast_hot vout=0.2 | 0.04306 | 1.889 | met on the schematic |
| power-down release to within 1% of final, every output | at most 20 | 40 | us | fast_hot vout=1.0 | 6.541 | 40 | missed on the schematic |
| AVDD current in power-down with the clock stopped | at most 1 | 0.010772 | uA | fast_hot | 0.00098613 | 0.010772 | met on the schematic |
| AVDD current with the outputs loaded | at most 200 | 104.2 | uA | tt | 104.2 | 104.2 | met on the schematic |
| current loop, both ends of the trim range | at least 55 | 68.29 | deg | fast_hot code=0 | 68.29 | 84.1 | met on the schematic |
| every output after a supply ramp, code 64 | at least 7.5, at most 12.5 | 8.4857 | uA | fast_hot | 8.4857 | 11.421 | met on the schematic |
| every output at code 64 | at least 9.5, at most 10.5 | 9.8716 | uA | tt | 9.8716 | 9.8716 | met on the schematic |
| every output at code 64 | at least 7.5, at most 12.5 | 11.421 | uA | slow_cold | 8.6418 | 11.421 | met on the schematic |
| self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| outputs left unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| detailed-route violations | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| trimmed output, box method, -40 to 105 C | at most 50 |  | ppm/C |  |  |  | not measured (stretch) |
| difference of two outputs | at most 0.3 | 0.22979 | % | tt, sigma of 30 samples | 0.22979 | 0.22979 | met on the schematic (stretch) |
| every output, PD_N high, supplies up, clock not yet running | at most 0.1 | 0.046586 | uA | slow_cold | 0.00047218 | 0.046586 | met on the schematic |
| every output 25 us after a late clock starts, code 64 | at least 7.5, at most 12.5 | 8.5529 | uA | fast_hot | 8.5529 | 11.421 | met on the schematic |
| output 0 at 40, 45, 55 and 60% CLK duty against 50%, trimmed code | at least -0.4, at most 0.4 | 4.611 | % | fast_hot | -0.2684 | 4.611 | missed on the schematic |
| every output, 100 mV p-p of AVDD ripple from 10 kHz to 20 MHz | at most 2 | 3.1314 | % p-p | fast_hot | 0.4936 | 3.1314 | missed on the schematic |
| StrongARM input-referred offset at the extreme corners | at most 1 | 0.51163 | mV | fast_hot, sigma of 30 samples | 0.39421 | 0.51163 | met on the schematic |

The trimmed codes were 66 at tt, 35 at slow_cold and 100 at fast_hot, and 64 to 68 over the ten mismatch samples. Code 64 gives 9.87 uA at tt. The search's holds printed LSB steps of 2.2% at tt and -1.0% at slow_cold where the array gives about 0.5%, which shows that the loop had not settled inside the search's waits, and the trimmed row missed at slow_cold (+2.0%). The drift with the trimmed code held was -0.65 to +0.08% at tt and -0.40 to +0.08% at slow_cold, and the fast_hot drift run did not finish within its 30 minutes. The clocked runs step at 0.5 ns, and at fast_hot the simulated output still wanders by about 1% at that step, which is what failed the wake-up and duty rows there (the wake-up bench read 5.3 us at fast_hot with 0.25 ns steps, in a run outside CI). Output 0 misses the supply row because AVDD ripple reaches IOUT0 through the comparator's input filter; outputs 1 to 3 read at most 1.4% p-p. signoff/pending lists every row and part that is not met or not built, with its reason.

The drawn array passed DRC, LVS and its row in `signoff run signoff/etamir_scres.toml` (SIGNOFF PASS, run outside CI after the last change to the layout script): the half unit is 0.505 of bit 0 at tt, slow_cold and fast_hot, and the block covers 11,757 um^2. The layout fault planted in tests/faults/ is caught there, and the circuit fault (the Miller branch on the wrong node) was caught by the phase margin row in that CI run.

The whole run took 56.7 minutes and 361 CPU minutes on 8 cores, against a target of 150 CPU minutes and 30 minutes, so on a machine with two cores it would not finish inside CI's 120 minutes. Most of it is the thirteen trim searches and the searches in the drift and duty benches, at a 0.5 ns step.

## 3 Use

The sign-off command `signoff`, installed on the design machines, is a tool that this project needs. It runs the benches under benches/ at the corners of signoff/etamir.limits.toml and holds each figure to the specification, and it runs DRC, LVS and the block row of the drawn array from signoff/etamir_scres.toml. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The core at the typical corner, printing its four output currents:

    make typical

The test command, which builds the array's layout and the netlist, runs the project's own tests and then `signoff run` on each configuration in signoff/ (.ci/run calls it):

    make check

Review runs with no row of their own (the error amplifier's slew, the clock generator's handover and gaps, the clocked step responses) and the 10 kHz supply-ripple run:

    make review
    make supply-slow

The crossings of the specification's ranges are corners of review/crossings.toml, which CI does not run; `signoff sim review/crossings.toml BENCH --corner NAME` runs one.

Tcl 8.6, GNU make, ngspice 45, Magic, Netgen and the SKY130 kit under PDK_ROOT are required; KLayout redraws the layout picture.

## 4 Documents

doc/design_review.rst holds the review of the plan with the run that covers each finding, including the departure from the specification's 1.6 pF fixed part (R15). doc/design_notes.rst gives the design failures met, each with its cause and fix, the crossing runs and the cost of the whole run.
