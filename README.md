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

Every figure below comes from the whole `signoff run signoff/etamir.toml` that `.ci/run` made on a clean clone of commit 0ce8210, which ended SIGNOFF PASS. The table is the one that run wrote to build/signoff/etamir/spec/table.md. Every figure is from the schematic of the core's blocks with the extracted etamir_scres in place of its schematic. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low), and each row gives its worst value with the corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output 0 at the searched code against 10 uA | at least -1, at most 1 | 0.0893 | % | slow_cold dvdd=1.8 temp=27 vdd=1.8 | -0.01107 | 0.0893 | met on the schematic |
| output 0 at the searched code, fixed-seed mismatch run | at least -1, at most 1 | -0.3187 | % | tt dvdd=1.8 temp=27 vdd=1.8 sample 7 | -0.3187 | 0.1879 | met on the schematic |
| code held, AVDD 1.62-1.98 V, -40 to 105 C, output 0.2-1.0 V | at least -1.5, at most 1.5 | 0.4762 | % | tt | -0.225 | 0.4762 | met on the schematic |
| model against transistors at the searched code | at least -0.5, at most 0.5 | -0.1033 | % | fast_hot dvdd=1.8 temp=27 vdd=1.8 | -0.1033 | 0 | met on the schematic |
| search logic against the best code on the model | at most 1 | 0 | codes | tt dvdd=1.8 temp=27 vdd=1.8 | 0 | 0 | met on the schematic |
| StrongARM input-referred offset | at most 1 | 0.38417 | mV | tt, sigma of 30 samples | 0.38417 | 0.38417 | met on the schematic |
| 20 MHz output ripple, every output | at most 2 | 0.139 | % p-p | fast_hot vout=1.0 | 0.06221 | 0.139 | met on the schematic |
| power-down release to within 1% of final, every output | at most 20 | 10.57 | us | slow_cold vout=0.2 | 4.656 | 10.57 | met on the schematic |
| AVDD current in power-down with the clock stopped | at most 1 | 0.01044 | uA | fast_hot | 0.001271 | 0.01044 | met on the schematic |
| AVDD current with the outputs loaded | at most 200 | 111.3 | uA | tt | 111.3 | 111.3 | met on the schematic |
| current loop, both ends of the trim range | at least 55 | 68.66 | deg | fast_hot code=0 | 68.66 | 83.35 | met on the schematic |
| every output after a supply ramp, code 64 | at least 7.5, at most 12.5 | 11.71 | uA | slow_cold | 8.9283 | 11.71 | met on the schematic |
| every output at code 64 | at least 9.5, at most 10.5 | 10.246 | uA | tt | 10.246 | 10.246 | met on the schematic |
| every output at code 64 | at least 7.5, at most 12.5 | 11.741 | uA | slow_cold | 8.9263 | 11.741 | met on the schematic |
| self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs left unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| detailed-route violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5% derate | at least 0 | 32.875 | ns | tt | 32.875 | 32.875 | met |
| worst hold slack, slow corner, 5% derate | at least 0 | 0.4293 | ns | tt | 0.4293 | 0.4293 | met |
| worst setup slack, fast corner, 5% derate | at least 0 | 34.152 | ns | tt | 34.152 | 34.152 | met |
| worst hold slack, fast corner, 5% derate | at least 0 | 0.1858 | ns | tt | 0.1858 | 0.1858 | met |
| trimmed output, box method, -40 to 105 C | at most 50 | 43.84 | ppm/C | fast_hot | 7.348 | 43.84 | met on the schematic (stretch) |
| difference of two outputs | at most 0.3 | 0.22979 | % | tt, sigma of 30 samples | 0.22979 | 0.22979 | met on the schematic (stretch) |
| every output, PD_N high, supplies up, clock not yet running | at most 0.1 | 0.053687 | uA | slow_cold | 0.00049474 | 0.053687 | met on the schematic |
| every output settled after a late clock starts, code 64 | at least 7.5, at most 12.5 | 11.714 | uA | slow_cold | 8.9331 | 11.714 | met on the schematic |
| output 0 at 40, 45, 55 and 60% CLK duty against 50%, code held from 27 C | at least -0.4, at most 0.4 | -0.09106 | % | slow_cold | -0.09106 | 0.006597 | met on the schematic |
| every output, 100 mV p-p of AVDD ripple from 10 kHz to 20 MHz | at most 2 | 1.3423 | % p-p | slow_cold | 0.4961 | 1.3423 | met on the schematic |
| StrongARM input-referred offset at the extreme corners | at most 1 | 0.70246 | mV | fast_hot, sigma of 30 samples | 0.43978 | 0.70246 | met on the schematic |

The trimmed rows apply the code that the model's search picks to the transistors. At each corner and mismatch sample the trim bench fits the model from runs of that sample's own core (the array's steps by AC analysis of the extracted array, the comparator's offset in the core, the loop's settling, and the gain from one settled clocked run at the code nearest the target), searches on the model in Icarus, and runs the core at the picked code. The picked codes were 58 at tt, 28 at slow_cold and 94 at fast_hot, and the search ended on the model's best code at every corner. Where the search picks the gain run's code (tt), that run is the transistors' figure and the model meets it by construction. Every clocked figure is the mean of a microsecond that agrees with the microsecond before within 0.02%, from 2 us on, at 0.25 ns steps, or at 0.125 ns where a run at 0.25 ns wanders (no run did in this one). Against 0.1 ns steps the 0.25 ns figures read up to about 0.5% off (design notes, section 6.5). The drift and duty rows come from two benches that hold the code whose modelled current at 27 C and 1.8 V lies nearest 10 uA, taken from the array's AC runs and the averaged loop without a clocked fit: 58 at tt, 26 at slow_cold and 98 at fast_hot in this run. signoff/pending is empty, because every row is met and every part of the specification is built.

In the same run `signoff run signoff/etamir_scres.toml` ended SIGNOFF PASS: DRC clean, LVS match, the half unit 0.499 to 0.500 of the LSB and every step of code 0.925 to 1.045 mean LSBs at tt, slow_cold and fast_hot, and a block area of 11,349 um^2. Four faults are planted in tests/faults/ and every one was caught: the layout fault (the idle dummy cell's gate on HALF) by the half-unit row, the array fault that moves the model's steps (the first bit 3 cell of bank A with its gate on VSS) by the code-step row, the circuit fault (the Miller branch on the wrong node) by the phase margin row, and the logic fault by the logic bench.

The whole `.ci/run` took 62.6 minutes and 350.5 CPU minutes (20,813 s of user and 217 s of system time) on 8 cores, with the sign-off on six. That misses the 100 CPU minutes that a 2-core machine needs to stay well inside CI's 120 minutes by a factor of 3.5, and on 2 cores the run would not finish inside those 120 minutes. The same design took 148.8 CPU minutes on commit 711d3cb and 466 on commit 39048ad, because the machine's speed for the same clocked deck moved by a factor of two within a few hours. On the same machine, the run on commit 0ce8210 took a quarter less CPU time than the one on commit 39048ad. doc/design_notes.rst (sections 6.5 and 6.6) gives the split by bench and the cuts made.

The full trim on transistors at tt (`make full-trim`, outside CI, commit da57e59) let rtl/etamir_trim.sv drive the core through ngspice's d_cosim: the search ended at code 58, the model's code, with IOUT0 at 10.0069 uA (+0.069%), in 44.1 CPU minutes (doc/full_trim.txt and design notes, section 5.1).

The trim logic rtl/etamir_trim.sv is a successive-approximation search in SystemVerilog: TRIM_START through a two-stage synchroniser, the first decision 1024 CLK cycles after the start and one every 512 cycles after it, one comparator strobe per bit, the half unit out during the search and in after it, and TRIM_WORD applied while TRIM_START is low. model/etamir.sv is the real-number model of the macro around it. The logic bench (benches/logic.tcl) checks the search on the model, including the power-up cases, stuck comparators and an aborted search, and the flow bench (benches/flow.tcl) takes the logic through the stock OpenROAD flow on sky130hd. The logic bench's corner parameter sets are typed in from the trim bench's fits of commit 15decb3.

## 3 Use

The sign-off command `signoff`, installed on the design machines, is a tool that this project needs. It runs the benches under benches/ at the corners of signoff/etamir.limits.toml and holds each figure to the specification, and it runs DRC, LVS and the block row of the drawn array from signoff/etamir_scres.toml. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The core at the typical corner, printing its four output currents:

    make typical

The test command, which builds the array's layout and the netlist, runs the project's own tests, then `signoff run` on each configuration in signoff/, and last generates the datasheet from that run (.ci/run calls it). The sign-off uses at most six cores, or JOBS:

    make check

Review runs with no row of their own (the error amplifier's slew, the clock generator's handover and gaps, the clocked step responses) and the 10 kHz supply-ripple run:

    make review
    make supply-slow

The whole trim at typical on transistors, with rtl/etamir_trim.sv in Icarus driving the core through ngspice's d_cosim, which CI does not run. It takes about 45 CPU minutes on one thread and writes doc/full_trim.txt:

    make full-trim

The crossings of the specification's ranges are corners of review/crossings.toml for the core and review/crossings_scres.toml for the drawn array, which CI does not run; `signoff sim review/crossings.toml BENCH --corner NAME` runs one.

The noise estimate of the averaged loop (from .noise, an estimate only, because ngspice has no periodic noise analysis) and the datasheet generator:

    make noise
    make datasheet

Tcl 8.6 with Tcllib, GNU make, ngspice 45, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, gnuplot and the SKY130 kit under PDK_ROOT are required; KLayout redraws the layout picture.

## 4 Documents

doc/datasheet.rst is the datasheet, generated in the CI run on commit 0ce8210 by scripts/datasheet.tcl with its plots in doc/plots from the tables, reports and run folders that a whole sign-off run leaves in build/signoff, and from the full trim's record in doc/full_trim.txt. It needs the array's GDS in build/layout for the layout picture, and with `--checkout DIR` it reads the run and the GDS of another checkout, such as CI's, and names that checkout's commit. doc/design_review.rst holds the review of the plan with the run that covers each finding, including the departure from the specification's 1.6 pF fixed part (R15) and the plate-node lines shielded by VSS instead of by their own node (R21). doc/design_notes.rst gives the design failures met, each with its cause and fix, the crossing runs and the cost of the whole run.
