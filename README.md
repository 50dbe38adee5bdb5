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
| etamir_clkgen | Toggle stage dividing CLK by two on its rising edges, NOR series-phase drivers, grounding phases with the non-overlap gaps, power-down enables, 57 devices |
| etamir_scres | Two banks, each with a 16/0.15 series switch, 16 fixed plates of 6.09 um and a 7-bit array of identical cells with 1.30 um MIM units. Every cell has its own series and grounding switch and the same local route. Bits 0 and 1 are one and two unit cells, and bits 2 to 6 are one to sixteen cells of four units with switches four times wider. The half unit is one unit cell in bank A, with an idle dummy cell in bank B |
| etamir_ota | PMOS-input two-stage Miller OTA, folded first stage, PMOS driver from AVDD with a cascoded NMOS sink, own bias and a wake-up boost |
| etamir_mirror | Reference branch, four cascoded outputs, low-voltage cascode bias, power-down |
| etamir_comparator | PMOS-input StrongARM with output latch behind two identical RC filters |
| etamir_levelup, etamir_leveldown | DVDD to AVDD and AVDD to DVDD level shifters with no static current |

The drawn array measures 339.3 by 33.5 um (11,349 um^2). The picture below is made by layout/etamir_scres_png.py from the GDS that the build writes.

![etamir_scres layout](doc/etamir_scres_layout.png)

## 2 Results

Every figure below comes from the whole `signoff run signoff/etamir.toml` that `.ci/run` made on a clean clone of commit c8ac8a6, which ended SIGNOFF OPEN with only the rows of the model, the search logic and its flow open. The table is the one that run wrote to build/signoff/etamir/spec/table.md. Every figure is from the schematic of the core's blocks with the extracted etamir_scres in place of its schematic. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low), and each row gives its worst value with the corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 0 at the searched code against 10 uA | at least -1, at most 1 | 0.536 | % | tt dvdd=1.8 temp=27 vdd=1.8 | 0.066 | 0.536 | met on the schematic |
| output 0 at the searched code, fixed-seed mismatch run | at least -1, at most 1 | 0.732 | % | tt dvdd=1.8 temp=27 vdd=1.8 sample 1 | -0.2726 | 0.732 | met on the schematic |
| code held, AVDD 1.62-1.98 V, -40 to 105 C, output 0.2-1.0 V | at least -1.5, at most 1.5 | -0.43 | % | fast_hot | -0.43 | 0.07157 | met on the schematic |
| model against transistors at the searched code | at least -0.5, at most 0.5 |  | % |  |  |  | not measured |
| search logic against the best code on the model | at most 1 |  | codes |  |  |  | not measured |
| StrongARM input-referred offset | at most 1 | 0.38548 | mV | tt, sigma of 30 samples | 0.38548 | 0.38548 | met on the schematic |
| 20 MHz output ripple, every output | at most 2 | 0.07986 | % p-p | fast_hot vout=0.2 | 0.0524 | 0.07986 | met on the schematic |
| power-down release to within 1% of final, every output | at most 20 | 10.59 | us | slow_cold vout=1.0 | 4.852 | 10.59 | met on the schematic |
| AVDD current in power-down with the clock stopped | at most 1 | 0.010731 | uA | fast_hot | 0.0009512 | 0.010731 | met on the schematic |
| AVDD current with the outputs loaded | at most 200 | 105.4 | uA | tt | 105.4 | 105.4 | met on the schematic |
| current loop, both ends of the trim range | at least 55 | 69.33 | deg | fast_hot code=0 | 69.33 | 83.8 | met on the schematic |
| every output after a supply ramp, code 64 | at least 7.5, at most 12.5 | 11.539 | uA | slow_cold | 8.5218 | 11.539 | met on the schematic |
| every output at code 64 | at least 9.5, at most 10.5 | 10.015 | uA | tt | 10.015 | 10.015 | met on the schematic |
| every output at code 64 | at least 7.5, at most 12.5 | 11.542 | uA | slow_cold | 8.6227 | 11.542 | met on the schematic |
| self-checking bench around the model | at most 0 |  | checks |  |  |  | not measured |
| outputs left unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| detailed-route violations | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| trimmed output, box method, -40 to 105 C | at most 50 | 11.77 | ppm/C | fast_hot | 2.056 | 11.77 | met on the schematic (stretch) |
| difference of two outputs | at most 0.3 | 0.22979 | % | tt, sigma of 30 samples | 0.22979 | 0.22979 | met on the schematic (stretch) |
| every output, PD_N high, supplies up, clock not yet running | at most 0.1 | 0.048704 | uA | slow_cold | 0.00047241 | 0.048704 | met on the schematic |
| every output 25 us after a late clock starts, code 64 | at least 7.5, at most 12.5 | 11.539 | uA | slow_cold | 8.5485 | 11.539 | met on the schematic |
| output 0 at 40, 45, 55 and 60% CLK duty against 50%, trimmed code | at least -0.4, at most 0.4 | -0.02895 | % | slow_cold | -0.02895 | 0.01198 | met on the schematic |
| every output, 100 mV p-p of AVDD ripple from 10 kHz to 20 MHz | at most 2 | 1.3267 | % p-p | slow_cold | 0.4898 | 1.3267 | met on the schematic |
| StrongARM input-referred offset at the extreme corners | at most 1 | 0.70224 | mV | fast_hot, sigma of 30 samples | 0.4396 | 0.70224 | met on the schematic |

The trim bench still runs the search on the transistors in one transient, with waits of 3 to 7 us between decisions, and stands in for the model's search until the model exists. The searched codes were 63 at tt, 31 at slow_cold and 104 at fast_hot, and 60 to 65 over the ten mismatch samples. Code 64 gives 10.02 uA at tt. The drift with the searched code held stays within -0.43 to +0.07% at every corner. The duty row moves output 0 by at most 0.03% between 40 and 60% CLK duty, because every transfer is timed by a CLK rising edge. All clocked runs that are held to 1% step at 0.25 ns. signoff/pending lists every row and part that is not met or not built, with its reason.

In the same run `signoff run signoff/etamir_scres.toml` ended SIGNOFF PASS: DRC clean, LVS match, the half unit 0.505 to 0.507 of bit 0 at tt, slow_cold and fast_hot, and a block area of 13,659 um^2. The layout fault planted in tests/faults/ is caught there, and the circuit fault (the Miller branch on the wrong node) is caught by the phase margin row.

The whole `.ci/run` took 47.8 minutes and 303 CPU minutes on 8 cores, against a target of 150 CPU minutes and 30 minutes, so on a machine with two cores it would not finish inside CI's 120 minutes. Most of it is the thirteen trim searches and the searches in the drift and duty benches, about 50 us of clocked core each.

The trim logic rtl/etamir_trim.sv is a successive-approximation search in SystemVerilog: TRIM_START through a two-stage synchroniser, the first decision 1024 CLK cycles after the start and one every 512 cycles after it, one comparator strobe per bit, the half unit out during the search and in after it, and TRIM_WORD applied while TRIM_START is low. model/etamir.sv is the real-number model of the macro around it. The logic bench (benches/logic.tcl) checks the search on the model, including the power-up cases, stuck comparators and an aborted search, and the flow bench (benches/flow.tcl) takes the logic through the stock OpenROAD flow on sky130hd. At the time of writing the trimmed rows still come from the transistor search, and the trim on the fitted model is the review bench trim_model (doc/design_notes.rst, section 2.6).

## 3 Use

The sign-off command `signoff`, installed on the design machines, is a tool that this project needs. It runs the benches under benches/ at the corners of signoff/etamir.limits.toml and holds each figure to the specification, and it runs DRC, LVS and the block row of the drawn array from signoff/etamir_scres.toml. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The core at the typical corner, printing its four output currents:

    make typical

The test command, which builds the array's layout and the netlist, runs the project's own tests and then `signoff run` on each configuration in signoff/ (.ci/run calls it):

    make check

Review runs with no row of their own (the error amplifier's slew, the clock generator's handover and gaps, the clocked step responses) and the 10 kHz supply-ripple run:

    make review
    make supply-slow

The crossings of the specification's ranges are corners of review/crossings.toml for the core and review/crossings_scres.toml for the drawn array, which CI does not run; `signoff sim review/crossings.toml BENCH --corner NAME` runs one.

The noise estimate of the averaged loop (from .noise, an estimate only, because ngspice has no periodic noise analysis) and the datasheet generator:

    make noise
    make datasheet

Tcl 8.6, GNU make, ngspice 45, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, gnuplot and the SKY130 kit under PDK_ROOT are required; KLayout redraws the layout picture.

## 4 Documents

doc/design_review.rst holds the review of the plan with the run that covers each finding, including the departure from the specification's 1.6 pF fixed part (R15) and the plate-node lines shielded by VSS instead of by their own node (R21). doc/design_notes.rst gives the design failures met, each with its cause and fix, the crossing runs and the cost of the whole run.
