.. ===========================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ===========================================================================

=====================
Etamir design notes
=====================

1 Design failures, first core
=============================

Each failure below was met while the blocks of the first core were designed, with its cause and its fix. The first core's clock generator, its single-bank switched resistor and its error amplifier's output stage have since been replaced (section 2). Block runs were made in ngspice on the kit's typical, slow and fast models at the corners of the sign-off configuration.

1.1 Clock generator
-------------------

**Gaps too short.** The first delay stages (0.5 um, small load) gave non-overlap gaps of 0.6 to 1.5 ns against 2 to 5 ns. Lengthening them to 0.7 um with a 1.5 um NMOS gate load, and holding phi2 low for four stages after phi1 falls, gave 2.1 to 4.6 ns.

**Slow stages distort phi1.** At 1.2 um and 2 um loads the rise and fall delays of the chain no longer matched, and phi1 came out 0.7 ns short at slow_cold. The 0.7 um stages keep phi1 within 0.14 ns of the CLK high time at every corner.

**Power-down leakage.** With 0.15 um PMOS the clock generator drew 1.36 uA at ff, 1.98 V, 105 C with PD_N low, more than the whole 1 uA limit. At 0.15 um the kit's PMOS leaks about 0.1 uA per um there. Every PMOS in the clock generator and in the array's bit drivers is now 0.35 um or longer, and the clock generator draws 0.3 nA.

1.2 Error amplifier
-------------------

**Mirror ratio 15 instead of 40.** The narrow-width threshold shift between 1 um and 40 um devices broke the bias ratios. Every mirror is now built of equal-width units.

**Pole-zero pair at the crossover.** With 2.5 pF of Miller capacitance, the degenerated load node of the first stage was high impedance and put a pole-zero pair at 130 to 200 kHz. A 6 pF Miller capacitor, 3.2 times the stage current and lower load resistors move it to about 1 MHz.

**Input device in triode at fast_hot.** The load node sat at 0.725 V, above VREF plus the lvt threshold. A wider load with its degeneration cut to 0.45 MOhm fixed it.

**Gain collapse at fast_hot.** The boost mirror leaked 1.5 nA into the first-stage output and the replica acted as a feedback conductance, so the gain fell to 36 dB and the offset rose to 10 mV. A 50 nA bleed on the boost node and a series arming switch fixed it.

**Model bin fault.** W = 0.42 um devices with L of 8 um or more stop ngspice at ss (Pclm not positive). Every such device is at least 0.6 um wide.

**Bias start-up stuck at slow_cold.** The kick device tied pbias to nbias at 0.51 V, and the kick collapsed at release by charge sharing. Kicking pbias to VSS through a weak device, precharging the kick node in power-down and grounding the pull-up stack's gates fixed it.

**Slow bias start.** Large gate load on the bias lines took 3 us. A short output-stage PMOS and a smaller bias-core NMOS bring it to about 0.3 us.

**Wake-up overshoot.** The tree overshot to 4 times its current and node A reached 1.7 V at fast_hot, from pbias undershoot during the kick and a slow boost sense. A weaker kick and small, fast sense devices fixed it.

**Phase margin at code 0.** In the core, with the real tree on the gate line (28.6 pF), the stability bench read 53.0 deg at tt and code 0, where Cs is smallest and the loop gain largest (crossover 147 kHz). The Miller capacitor went from 6 to 8 pF, which brings the crossover to 114 kHz and the margin to 61.0 deg at tt, 62.8 deg at slow_cold and 58.2 deg at fast_hot (``signoff sim signoff/etamir.toml stab`` at each corner).

**Rectified sawtooth.** The source resistors are bypassed by the pair's source capacitance at 20 MHz, and a 100 mV sawtooth moved the DC balance by 0.53 mV. A 50 kOhm and 1 pF filter at INP brings the shift to 0.004 mV.

**Boost fired with the tree off.** A boost that sensed only the tree's current also fired with the clock stopped, holding the outputs on against the loop. The boost now also needs the INN half of the pair to be starved, which happens only while node A is below VREF.

**Slow arming.** The arming node dipped to -0.3 V and recharged at only 25 nA, which took 0.4 us. A 50 nA threshold and a half-current copy fixed it.

1.3 Mirror tree
---------------

**Gate line and headroom near their limits.** A full-width bias copy and 20/1 lvt cascodes gave 29.3 pF on the gate line and 0.14% of output change over 0.2 to 1.0 V at slow_cold. A quarter-width bias copy and 40/2 cascodes give 28.6 pF and 0.071%.

**No model past 20 um.** A pfet_01v8 of L = 24 um does not load (no model bin above 20 um). Every length is 20 um or less.

1.4 Comparator and level shifters
---------------------------------

**Decisions inverted by the time step.** With a 1 ns step limit, decisions at +/-0.4 mV came out wrong. Breakpoints every 0.1 ns over the decision window fixed it, and the trip point agrees at every step limit up to 0.2 ns.

**Floating tail.** During reset the tail node drifted for tens of microseconds and coupled a slow common-mode step onto the filters, which the unequal source impedances turned into a repeatable -95 uV error. The tail is pulled to VSS in reset.

**Latch stall at 1.62 V.** With a regular cross pair, Vtn + |Vtp| reached 1.79 V at slow_cold and the latch stalled near 0.6 V. An lvt cross pair fixed it.

**Idle current.** A 0.15 um tail switch drew 2 uA at fast_hot. Every PMOS is 0.35 um or longer, and the cell draws 0.9 nA with EN low.

**Offset at its limit.** A 600 um^2 pair and 80 um^2 cross pair gave 0.69 mV of sigma. Pairs of 800 and 120 um^2 give 0.50 mV.

**Level shifter distortion.** The first levelup shortened the high time by 0.30 to 0.44 ns, because the weak PMOS raised its internal node slower than the NMOS pulled it down. Resizing the cross PMOS, the input inverter and the output inverter's threshold brought it to -0.07 to +0.09 ns.

1.5 Measurements
----------------

**Phase margin of an unstable loop read 270 deg.** The first margin routine took the first unity crossing and reported 180 deg plus the unwrapped phase, which for a loop whose phase had turned past -360 deg gave 270 deg and passed the row. It now wraps each margin into (-180, 180] and reports the worst crossing. A test with an unstable three-pole loop covers it, and the planted Miller-capacitor fault now reads -89 deg.

**Figure read twice.** A measure named like the figure that echoes it printed the name twice, and the run was refused. Measures now carry their own names.

1.6 Benches
-----------

**Trim search on unsettled currents.** The first trim bench ran each trial from the operating point for 8 us. With the 8 pF Miller capacitor the loop needs about 10 us from that state to settle within 0.1%, so decisions and the final current were read early, and the trimmed error reached -1.0% at tt and +1.5% at slow_cold. The search now runs in one transient, as the trim logic will: 14 us before the first strobe, 7 us between strobes, and 7 us each for the final code with the half unit out and in. At tt it lands on code 56 at -0.15% (``signoff sim signoff/etamir.toml trim --corner tt``).

**Comparator decisions and the time step.** The comparator misreads a 0.4 mV input when the step is 1 ns, so the trim deck places breakpoints every 0.1 ns over the 25 ns after each strobe, and the offset bench runs at a 0.1 ns step.

**Ideal current sink in the match bench.** A bench source sinking 20 uA from node A let the operating point settle with node A at -10 MV and the tree off in 9 of 30 mismatch samples. A 25 kOhm precision resistor to ground, across which the error amplifier holds VREF, sets the same 20 uA with a single operating point.

**Drift runs on unsettled currents.** The drift bench read each condition 8 us after the operating point and saw up to 1.7% of change, part of which was settling that differs between conditions. Each condition now settles for 14 us.

2 Design failures, two-bank core
================================

The second core replaces the single-bank switched resistor, its clock generator and the error amplifier's output stage. Each failure below was met while those blocks were designed, with its cause and its fix. Its array and clock generator have since been replaced again (section 6).

2.1 Clock generator
-------------------

**Handover drift.** The handover moved 0.08 to 0.11 ns over temperature and AVDD at ss, because the two paths from the toggle stage to the series switches carried unequal PMOS and NMOS delay (a slow NAND pull-up and slave write in one, the driver PMOS in the other). A 2.4 um NAND pull-down, a 1.2 um slave write PMOS and a 6 um driver PMOS balance both sums, and the handover now moves 0.016 to 0.042 ns.

**Current.** The first cut drew 10.2 uA. Minimum-size flip-flops and gates bring it to 8.3 uA at tt, of which the switch and route loads alone need 3.2 uA.

**Both banks at release.** At ss with res and cap high, a supply that came up in power-down left both flip-flops in the same state, so both banks joined node A at release until the first edge. Power-down now sets bank A high and bank B low.

**Static current from the first set.** The first set was a PMOS on the slave node that fought the keeper and drew 51.5 uA in power-down. NMOS sets against the weak keeper PMOS, with the clock held low by PDN, draw 1.4 nA at ff, 105 C, 1.98 V.

**Gates overlap during a slow supply ramp.** Below about 1.16 V of AVDD a bank's series and grounding gates both reach up to 0.97 V at ss, -40 C, so node A is briefly tied to ground while the supply rises. It is left as it is, because an interlock would add a set-reset race at release, and it only draws current before the loop runs.

2.2 Switched resistor and array
-------------------------------

**Trim range off centre on the drawn array.** With 1.44 pF of fixed plates, the extracted array gave 2.08 pF at code 64 at tt instead of the planned 1.84 pF, because its plate nodes carry about 100 fF of wiring and each bit's switches and routes add 20 to 300% to the smaller bits. At slow_cold code 0 already gave 9.5 uA, so the search would have ended near code 3. The fixed plates shrank from 6.56 to 6.05 um (90 to 77 fF, 1.23 pF a bank), and code 64 now gives 9.87 uA at tt (``signoff sim`` of the main bench, 0.5 ns steps).

**Bank overlap.** With ideal phases on the extracted array, a 1 ns gap at each handover lowered the output by 0.31% and a 0.3 ns gap by 0.09%, while a 1 ns overlap lowered it by 14%, because the arriving bank, at 0 V, then shares the leaving bank's charge through switches of 0.3 ns. The clock generator therefore keeps both handovers within 0.1 ns of zero at every corner, where the output moves by less than 0.1%.

**Unit grid too wide.** The first drawing had a unit grid 4 rows high and 190 um wide, whose long buses gave 210 fF on each plate node and 114 fF on bit 6. Eight rows, with the fixed plates in 4 by 4 blocks at the ends, cut this.

**Top contact over the plane.** The generator's full-size metal 4 top contact over the bottom-plate plane added 69 fF to each plate node. Cutting it to a 0.5 um strip left about 82 fF of wiring.

**Banks 0.14% apart.** The bus rows were ordered unevenly, so each bank saw different grounded neighbours. Ordering them A, B, A, B with matching gaps brought the banks to 0.08%.

**Half unit at 0.53 LSB.** The ground connection's drop ran beside the half units' drops. Moving it to x = +/-8.4 um gave 0.505.

**Stale cell on rebuild.** An old .mag in build/layout was loaded in place of the new cell. The script now deletes its old output before it starts.

**Bit parasitics over budget.** The plan gives each bit's route and switch less than 10% of its capacitance. Magic counts about 0.37 fF per unit inside each capacitor's own outline, and the switches alone give 3% on bits 4 to 6 and 37% on bit 0, so that budget is out of reach as drawn. The half unit stays half of bit 0 because bit 0 is built from half cells.

**Carry steps of the wrong sign.** The trim search at slow_cold ended at code 35 with +2.0%, and its holds read -1.0% for one code up. A sweep of all 128 codes on the extracted array (the ``bits`` review bench, ``signoff sim signoff/etamir_scres.toml bits``) showed why. Each bit carried about 17 to 38 fF of wiring that counted only while the bit was on, the same for every bit, so on that drawing bit 0 read 27 fF against a mean LSB of 9.3 fF and code 64 lay 6.3 LSB below code 63 at slow_cold. Three changes followed.

- Every bus lies between shield lines of its own bank's plate node over a metal 2 plane of that node, so that its charge never moves. The two banks' groups stay 2.5 um apart, because charge between the two plate nodes moves twice in every period. A first version with the banks' rows interleaved raised the output at code 64 from 9.9 to 15.9 uA at tt.
- Bits 0 to 2 and the half unit left the array. Their cells sit in a column right above their own series switch on a small plane of their own, because in the array their drops ran beside other bits' drops in 0.3 um gaps and still carried 7 to 13 fF each. They are too small for gradients to matter, and the centre columns of the grid now hold dummies.
- The fixed plates went to 5.95 um (75 fF, 1.2 pF a bank), which puts code 64 at 10.02 uA at tt (``signoff sim`` of the main bench).

The bits now read 10.1, 15.1, 28.3, 60.2, 108, 219 and 437 fF at tt against a mean LSB of 6.84 fF, and the carry steps lie between -0.70 and +1.47 LSB at tt, -0.44 and +1.44 at slow_cold and -1.01 and +1.53 at fast_hot. Bit 0 is 1.47 mean LSBs, so a search with settled decisions ends within about 0.3% of target (worked out from these bit figures). The half unit reads 0.505 to 0.507 of bit 0. The array is now 176.8 by 77.3 um.

2.3 Error amplifier
-------------------

**Gate line lower than planned.** The mirror's V_SG is 1.15 to 1.35 V, so the gate line sits at 0.25 to 0.84 V, not at AVDD - 1.0 to AVDD - 0.45 V as planned. The 20 uA sink is cascoded in weak inversion to fit under it.

**Ripple through the mirror itself.** Even with an ideal gate line, the mirror gave 2.2 to 3.6% p-p at 20 MHz, through the cascodes' drain capacitance and a cascode bias that lagged AVDD. Narrower two-finger cascodes and a 2 pF bypass from the cascode bias to AVDD bring it to 1.4%.

**Sink gate coupling.** The sink's gate-drain capacitance coupled gate-line ripple onto its gate, 3% p-p at 450 kHz at slow_cold. The cascode removed it.

**Bias moved with AVDD.** With 1 um NMOS in the beta multiplier, every current moved by up to 2% per 100 mV of AVDD. The pair is now 4 um long, and pbias, the sink bias and the sink-cascode bias each carry 1 pF of bypass.

**Offset drift.** With an uncascoded load the offset moved 0.9 mV from -40 to 105 C, following the driver's V_SG. Load cascodes cut it to 0.44 mV at tt.

**Boost overshoot.** A 4 uA boost turned the driver fully off, and the outputs overshot to seven times their value. A 2 uA boost keeps the driver on.

**Margin at the passives-low crossing.** 8 pF of Miller capacitance gave 80 kHz of crossover at slow_cold and code 127, so it went to 7 pF. The crossing of ss transistors with res and cap low then had 50 deg, which a 45 kOhm zero resistor in the Miller branch raised to 57.7 deg.

**AC sweep lost at slow_cold.** The supply sweep turned to noise above 3 kHz at slow_cold until ``pivrel=0.1`` was set in its deck.

**Slew bench did not arm the boost.** A 100 mV step at INP left the boost off, so the slew bench now steps INP to 0 V, as node A sits after power-down.

Left open in the block: the second pole lies at 1.6 to 2.3 MHz against a 2 MHz budget, because the driver's gm/I tops out near 17; the amplifier draws 27.4 uA against about 25 uA; and the crossover runs from 68 to 221 kHz at the crossings, outside 90 to 180 kHz, because GBW follows 1/(R Cc).

2.4 Comparator
--------------

**Comparator offset at the hot corners.** The crossing runs gave 0.90 mV of offset sigma at ff, 105 C and 1.62 V and 1.79 mV at ff, 105 C, 1.98 V with res and cap high, and the fast_hot corner itself read 1.90 mV, against 0.50 mV at tt. At ff and 105 C the input pair gains little before the latch fires, so the 4 um^2 NMOS cross pair's own mismatch dominated. That pair went from 8/0.5 to 8/2 um. Offset sigma is now 0.35 mV at tt, 0.39 mV at slow_cold, 0.51 mV at fast_hot, 0.35 mV at ff, 105 C, 1.62 V and 0.49 mV at ff, 105 C, 1.98 V with res and cap high (30 samples each, ``signoff sim`` of the offset bench). A 0.01 mV input still decides in 21 ns at slow_cold, inside the 48 ns strobe. The case is kept as the project row comparator_offset_corners at slow_cold and fast_hot.

**AVDD ripple onto IOUT0 through the input pair's well.** The supply bench read 2.5 to 3.5% p-p at IOUT0 for 100 mV p-p of AVDD ripple at 10 and 20 MHz, against 0.5 to 1.4% at the other outputs. The input pair's n-well sat on AVDD, and its gate-to-well capacitance (about 0.85 pF, worked back from the excess) carried the ripple into INPF. From there it flowed through the 130 kOhm filter resistor onto the IOUT0 pin. Above the filter's pole that current is Cgw dV / tau and does not fall with frequency. The pair now sits in its own well, fed from AVDD through 0.4 MOhm with 1.8 pF to VSS (pole near 0.2 MHz), which carries only junction leakage. IOUT0 then read 1.18% p-p at tt, 1.33% at slow_cold and 1.15% at fast_hot (``signoff sim`` of the supply bench). The well sits 37 mV below AVDD at fast_hot from junction leakage. Offset sigma now reads 0.39 mV at tt, 0.44 mV at slow_cold and 0.70 mV at fast_hot, and 0.43, 0.44 and 0.68 mV at the three crossings of section 3. Most of the rise at fast_hot comes from the mismatch draws, which follow the order of the devices: with the two new devices in place and the pair's body on AVDD, fast_hot reads 0.67 mV.

2.5 Benches and simulation
--------------------------

**Clocked runs with a 1 ns step limit.** The clock generator's inner edges are not breakpoints of any source, so with a 1 ns step limit the switching of the banks landed at the wrong time. The output then moved by up to 3.5% between AVDD of 1.62, 1.8 and 1.98 V and sat 2 to 6% low, which first looked like a bank overlap and a supply dependence of the clock generator. With 0.25 ns steps the same core gave 9.882, 9.870 and 9.854 uA at 1.62, 1.8 and 1.98 V (tt, code 64, 10 us from the averaged start). At 0.5 ns the output still read 0.15 to 0.2% below a 0.2 ns run at 1.98 V and 0.6% below it at code 99, and at fast_hot it wandered by about 1%, so the wake bench never saw it stay inside its 1% band (40 us) and the duty bench read +4.6% at 40% duty. Every clocked run of the core that is held to 1% now steps at 0.25 ns, which lies within 0.05% of 0.1 ns, with ngspice's KLU solver, which takes 11% off the CPU time of the same run. The wake bench then reads 5.0 us at fast_hot (``signoff sim signoff/etamir.toml wake --corner fast_hot``). The start-up and late-clock runs, whose rows span 7.5 to 12.5 uA, step at 1 ns, and the power-down run, which reads only leakage after the clock stops, at up to 5 ns.

**Trim decisions on a settling loop at slow_cold.** A run of the trim search at slow_cold on the earlier drawing, with the comparator's filtered inputs saved, showed that after each code change IOUT0 settles with a tail of 3 to 4 us, and the comparator's input filter adds 0.9 us of lag. At the last bit the search strobed 3 us after the step with IOUT0 at +0.4% and still rising, the filtered input 0.1 mV below VREF, and kept bit 0. On that drawing the carry steps were up to 6 LSB negative (section 2.2), so the early decision left it at code 35 with +2.0%. On the present drawing the same schedule (waits of 7, 6, 5, 4.5, 3.5 and 3 us) lands at code 31 with +0.07% at slow_cold, and waits of 8, 7, 7, 6, 6 and 6 us with 5 us holds land at code 32 with -0.28% (both with 0.25 ns steps, from the averaged start, outside CI). The shorter schedule is kept, because every search costs about 50 us of clocked core. The plan's search logic waits 512 CLK cycles (25.6 us) for each bit; the transistor search only stands in for it until the model picks the code.

**Settled starts.** The first clocked runs started from a dead loop and spent 10 to 14 us waking up. Each settled run now first solves the operating point of the same core with the switched resistor replaced by a kit resistor of its DC value for the code, half unit and corner, and passes every node voltage of the core to the clocked run as initial conditions. The clocked average then starts within about 3% of its final value and settles to 0.02% in 5 us.

**Control-block comparison read as a redirection.** A trim deck that chose the next code with ``let moved = code + 1 - 2 * (code > 126)`` failed, because ngspice's control language reads ``>`` as an output redirection. The choice is now an ``if`` block, and the trim tests cover the top code.

**Subcircuit removal took the whole netlist.** The first removal of etamir_scres from the netlist, for the averaged start, used one regular expression whose leading greedy quantifier made the whole match greedy, so every cell after it went too. It is now a scan line by line, and a test checks that the other cells stay.

2.6 Model and trim logic
------------------------

**Search on an array with short carries.** The real-number model (model/etamir.sv) fitted at tt from the extracted array gives bits of 10.4, 15.0, 28.2, 59.7, 107.6, 215.7 and 433.4 fF, so bit 4 is 5.6 fF below bits 0 to 3 together and bit 6 is 3.1 fF below bits 0 to 5 (the trim_model bench at tt on the working tree after commit ff06ab7, outside CI). Code 64 then gives less current than code 63. The search logic, which clears a bit when the output is above target, ended at code 64 at tt while code 62 lay nearest to 10 uA, two codes away, with the current at code 64 still within half a step (+0.21% on the model). The logic bench found the same on its development sets at 30 of 776 target points, always at those carries. The fix lies in the array: one, two and four more units on bits 4, 5 and 6 of each bank make every carry step positive. It needs a new drawing, so search_accuracy stays open.

**First model-picked trim.** The first run of the trim on the fitted model (bench trim_model, the fit's clocked run at code 64 for 6 us and the run at the picked code for 3.5 us from an averaged start scaled by the fitted clocked-to-averaged ratio of 0.977) picked codes 64, 30 and 106 at tt, slow_cold and fast_hot and 61 to 66 in the first six mismatch samples. The transistors read +0.37, -0.95 and +0.70% and -3.3 to +0.92%, and the model disagreed with them by -0.59 to +3.4%, against the 0.5% of the specification. The transistor search of the trim bench gave +0.07 to +0.54% at the same corners. A settled run at code 64 at tt read 10.021 uA after 6 us from the plain averaged start and 10.037 uA after 3.5 us from the scaled one, so at least 0.15% of the disagreement is settling of one of the two runs. The trimmed rows therefore stay on the transistor search until the fit's runs are shown settled, and the model-picked trim is a review bench. Section 6.4 gives the per-sample fit that replaced it.

**Comparator offset in the core.** The fit takes the offset from the core's own comparator with the clock stopped, by bisection over the trim resistor's source. At 0.1 ns steps over the whole 300 ns of each trial it cost 81 CPU seconds at tt. Breakpoints every 0.1 ns over the decision only, with free steps elsewhere and ten trials, gave the same trip point within 3 uV in 38 CPU seconds.

**Flow core margin.** With the flow's default 1 um core margin the detailed router took 418 s and 64 iterations to clear three metal 3 spacing violations beside the via stacks of a metal 4 strap at the core's edge. A 4 um margin clears them in 4 iterations (38 s).

**Icarus limits met by the logic bench.** ``$isunknown`` on a concatenation returned true for known constants, so each argument is tested alone. A procedural force on a variable is not supported, so the random and all-ones register states are written at time 0 instead.

3 Crossings
===========

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with the corners of review/crossings.toml (ff at 105 C and 1.62 V with res and cap low, ss at -40 C and 1.62 V with res and cap low, ff at 105 C and 1.98 V with res and cap high); slow and cold is the slow_cold corner itself. The table gives each result.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Crossing
     - Result
   * - etamir_comparator, ``offset`` (30 samples)
     - ff, 105 C, 1.62 V; ss, res and cap low; ff, 1.98 V, res and cap high
     - 1.79 mV sigma at ff, 1.98 V with res and cap high before the fix of section 2.4 (row missed); after it 0.35, 0.39 and 0.49 mV, and with the pair's filtered well 0.43, 0.44 and 0.68 mV; the case is kept as row comparator_offset_corners
   * - etamir_ota with etamir_mirror, ``stab`` at codes 0 and 127
     - ss, -40 C, 1.62 V, res and cap low; ff, 105 C, 1.62 V, res and cap high
     - 57.7 and 70.1 deg at 221 and 195 kHz; 79.3 and 85.2 deg at 85 and 68 kHz; row met, crossover budget missed (section 2.3). On the present drawing 61.3 and 72.5 deg at 216 and 187 kHz, 80.7 and 85.8 deg at 82 and 66 kHz, and 69.2 and 77.5 deg at ff, 105 C, 1.62 V with res and cap low
   * - etamir_clkgen with etamir_levelup, ``clkgen``
     - ff, 105 C, 1.62 V, res and cap high; ss, -40 C, 1.62 V, res and cap low
     - handover drift 0.016 and 0.042 ns, grounding gaps at least 2.03 and 1.56 ns
   * - etamir_scres, ``half`` (extracted array, review/crossings_scres.toml)
     - ff, 105 C, 1.62 V, res and cap low; ss, -40 C, 1.62 V, res and cap low; ff, 105 C, 1.98 V, res and cap high
     - 0.506, 0.506 and 0.505 LSB on the drawing before section 2.2's changes, 0.507, 0.507 and 0.505 LSB after them; row met
   * - etamir_scres, ``half`` and ``bits`` on the linear array of section 6.2
     - the same three crossings of review/crossings_scres.toml
     - half unit 0.49932, 0.49938 and 0.49992 LSB; every step of code 0.925 to 1.045, 0.927 to 1.044 and 0.951 to 1.045 mean LSBs; residue 0.017, 0.017 and -0.019 fF; rows half_unit and code_step met
   * - etamir_mirror with etamir_ota, ``match`` (30 samples)
     - ff, 105 C, 1.62 V, res and cap low; ss, -40 C, 1.62 V, res and cap low; ff, 105 C, 1.98 V, res and cap high
     - output-to-output sigma 0.20, 0.26 and 0.20%, stretch row met

4 Simulation cost
=================

On the first core a clocked transient cost about 4.5 CPU seconds per simulated microsecond, and the whole run that ``.ci/run`` made on a clean clone of commit b4fe822 took 30.7 minutes and 220 CPU minutes.

The two-bank core costs more for each simulated microsecond, because its clock generator has about 100 MOS devices and its clocked runs step at 0.5 ns (section 2.5). With the extracted array and ideal clock phases a run cost about 3 CPU seconds per microsecond at tt, and with the real clock generator and 1 ns steps about 8. The settled starts cut each settled run from 12 to 14 us to 6 us, the wake run from 61 to 41 us, the power-down run from 22 to 14 us and the late-clock run from 70 to 52 us, but the drift and duty benches now run a search each, and every search takes about 55 us of clocked core.

The whole run that ``.ci/run`` made on a clean clone of commit 66ba8e7 took 56.7 minutes and 361 CPU minutes on eight cores (359 minutes of user time and 1.6 of system time), against a target of 150 CPU minutes and 30 minutes. On two cores it would not finish inside CI's 120 minutes. The fast_hot drift run did not finish inside its 30 minutes. Once the real-number model picks the code, each trimmed, drift and duty row needs only settled runs at that code, which removes about two thirds of the clocked time.

Moving the clocked runs from 0.5 to 0.25 ns steps costs about 27% more CPU for each simulated microsecond, of which the KLU solver wins back 11%. A fast_hot run of 6 us took 109 CPU seconds at 0.25 ns, 79 at 0.5 ns and 185 at 0.1 ns, and tighter tolerances (trtol = 1, reltol = 1e-4) at 1 and 2 ns steps took 143 to 174 CPU seconds for the same accuracy, so the fixed step was kept. The wake run went from 41 to 27 us, and the start-up and late-clock runs went to 1 ns steps and the power-down run to 5 ns.

The whole run that ``.ci/run`` made on a clean clone of commit c8ac8a6 took 47.8 minutes and 303 CPU minutes on eight cores (303.4 minutes of user time and 1.4 of system time), still twice the target of 150 CPU minutes. The nineteen searches (thirteen in the trim bench, three each in the drift and duty benches) take 9 to 10 CPU minutes each, about 180 of the 303, the six wake runs about 5 minutes each, and the start-up and late-clock runs about 4 each. The drift benches ran for 23 to 24 minutes, inside the 60 minutes that the drift and duty benches now allow. A split of the cost, from the main bench's deck of that run at tt (6 us, 0.25 ns, outside CI), took 70.9 CPU seconds as it stands, 60.5 with the schematic array in place of the extracted one, and 35.6 with ideal phases in place of the clock generator. Half of every clocked microsecond is therefore spent in the clock generator's 100 devices, which is where a cheaper core would start.

The linear array and the per-sample fit were measured in two whole runs of ``.ci/run`` on clean clones with an empty HOME. The first, on commit acde4a7, took 141 CPU minutes (8,329 s of user and 122 s of system time) and ended SIGNOFF FAIL, with mismatch sample 4 of the trim bench and the fast_hot drift bench lost to the two failures of section 6.4. The second, on commit 44a9196, ended SIGNOFF PASS for both configurations in 25.9 minutes and 171 CPU minutes (10,152 s of user and 134 s of system time). It is over the 100 CPU minutes that keep a 2-core machine well inside CI's 120 minutes, and over the 150 minutes of the plan's upper bound. The table gives the split by bench of the second run, from the first and last file times of each run folder, which with one thread a run and eight runs on eight cores is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - drift (fit, reference, four conditions, temperature box, duty)
     - 3
     - 52.7
   * - trim (fit and picked code)
     - 13
     - 46.7
   * - wake (20 us, two output voltages)
     - 6
     - 25.8
   * - start_late
     - 3
     - 14.2
   * - start
     - 3
     - 11.1
   * - offset (comparator alone)
     - 90
     - 8.3
   * - supply
     - 3
     - 5.9
   * - main, active, pd, match, stab, logic, flow
     - 45
     - 7.4

Of the 69 settled clocked runs, 33 ended at the 4 us checkpoint, 22 at 5 us, 4 at 6 us and 10 between 7 and 10 us, and one run (fast_hot, -40 C, 1.98 V) was rerun at 0.125 ns. The same benches cost less when run alone (the trim bench 170 CPU seconds a sample and the drift bench 916 CPU seconds at fast_hot), and part of the difference between the two whole runs may be the machine's load, which was not separated. The cuts made after that run and the later whole runs are in section 6.5.

5 Review runs
=============

The 10 kHz supply-ripple run (``make supply-slow``, the supply bench's clocked transient with 100 mV p-p on AVDD at 10 kHz, tt, outputs at 1.0 V, commit c8ac8a6) reads 0.31% p-p at IOUT0 and 0.25% at outputs 1 to 3, against the 2% of the project row. It took 40 CPU minutes, because the run holds two ripple periods of clocked core at 0.25 ns steps. The averaged sweep of the same run peaks at 0.61% near 500 kHz.

The output noise is an estimate from .noise, because ngspice has no periodic noise analysis. The noise bench (``make noise``) runs the averaged loop, with a kit poly resistor of the banks' DC value in place of the switched resistor, at code 64 with every output into 0.5 V. It takes that resistor to make the thermal noise of the switched resistor, and it leaves out noise folded down from around the 20 MHz clock. The table gives the figures of ``signoff sim signoff/etamir.toml noise`` at each corner on commit 4852fc9, which were the same for all four outputs. The stand-in resistor gave 0.034 to 0.068% of the noise power, so nearly all of the estimate comes from the loop's transistors rather than from the assumption about the switched resistor.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz (pA/sqrt(Hz))
     - 10 kHz (pA/sqrt(Hz))
     - 100 kHz (pA/sqrt(Hz))
     - 1 kHz to 1 MHz (nA rms)
   * - tt
     - 10.01
     - 7.44
     - 9.962
     - 8.64
   * - slow_cold
     - 10.69
     - 7.839
     - 10.88
     - 9.004
   * - fast_hot
     - 9.264
     - 6.917
     - 8.685
     - 7.898

The review runs below were made on the first core. ``make review`` has not been run on the two-bank core as a whole. Its clkgen bench was run by block (sections 2.1 and 3), and the step bench was run once at each of its two cases: at code 0 and fast_hot the clocked core overshoots by 5.5% and settles to 2% of the step in 3.5 us, and at code 127 and slow_cold it overshoots by 0.03% and settles in 5.2 us, which agrees with the stability bench's 68 and 84 deg.

Two runs with no specification row of their own cover points of the review, made with ``make review`` (``signoff sim`` of the slew and phase benches at every corner).

The error amplifier pulls the gate line from AVDD to AVDD - 0.9 V in 2.8 us at tt, 3.2 us at slow_cold and 4.5 us at fast_hot after node A steps 100 mV below VREF, and slews at 1.4, 0.94 and 2.1 V/us once it moves. Most of the delay is the first stage leaving its power-down level. The wake-up of the whole core stays at 5.7 to 8.3 us (``wake`` bench).

The ``duty`` bench of the whole run on commit b4fe822 moves output 0 by -0.38% at tt when the CLK high time is 1 ns shorter, close to the 0.37% per ns that the plan predicts, and by -0.92% and +0.93% at 45% and 55% duty. That row is listed as open.

The phi1 width follows the CLK pin's high time within -0.07 to -0.27 ns at every corner, -40 and 105 C, and AVDD of 1.62 and 1.98 V. It moves by 0.15 ns between the two supplies, about 0.06% of output at 0.37% per ns. The non-overlap gaps lie between 1.7 and 5.0 ns. The gap before phi1 falls to 1.7 ns at fast_hot, -40 C and 1.98 V, below the 2 ns that the plan budgets, while the phases still never overlap.

5.1 Full trim on the transistor core
------------------------------------

``make full-trim`` (scripts/full_trim.tcl, outside CI) runs the search logic rtl/etamir_trim.sv in Icarus on the transistor core at tt (27 C, AVDD and DVDD at 1.8 V) through ngspice's d_cosim. The core is the trim bench's netlist with the extracted etamir_scres, taken with its header from one ``signoff sim`` of the trim bench at tt without mismatch samples, which also gives the model's code. It sits in the fixture of the core benches with IOUT0 into the 50 kOhm trim resistor and its 2 pF pin. The logic's outputs drive the code, HALF and STROBE pins through DAC bridges at DVDD levels with 1 ns edges, and COMP returns through an ADC bridge. The run starts from the clocked state at code 64 with the half unit in, raises TRIM_START at 100 ns and steps at 0.25 ns for 214 us, so the logic's waits of 1024 and 512 CLK cycles run as built. TRIM_DONE rose at 205.2 us, and IOUT0 is the mean of the last microsecond, which agreed with the microsecond before it within 0.005%.

The run on commit da57e59 gave the figures below, which doc/full_trim.txt holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Searched code
     - 58
   * - Model's code (trim bench, tt)
     - 58
   * - IOUT0 at code 58 with the half unit in
     - 10.0069 uA
   * - Error against 10 uA
     - +0.069%
   * - Outputs 1 to 3 into 0.5 V
     - 10.0069 uA
   * - Verdict (within 1%, code not 0 or 127)
     - pass
   * - CPU time
     - 44.1 minutes, 2.5 for the trim bench and 41.5 for the start and the search run

The table below gives each decision with the mean of IOUT0 over the microsecond before its strobe. Every decision agrees with the sign of IOUT0 against 10 uA. The trim bench's own run at code 58 read 10.005 uA, 0.02% below this run.

.. list-table::
   :header-rows: 1

   * - Bit
     - Trial code
     - Strobe
     - IOUT0
     - COMP
   * - 6
     - 64
     - 51.45 us
     - 10.2234 uA
     - 1
   * - 5
     - 32
     - 77.05 us
     - 8.9334 uA
     - 0
   * - 4
     - 48
     - 102.65 us
     - 9.5814 uA
     - 0
   * - 3
     - 56
     - 128.25 us
     - 9.9060 uA
     - 0
   * - 2
     - 60
     - 153.85 us
     - 10.0624 uA
     - 1
   * - 1
     - 58
     - 179.45 us
     - 9.9845 uA
     - 0
   * - 0
     - 59
     - 205.05 us
     - 10.0330 uA
     - 1

With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1. On a microsecond of the core at tt that took 48% more time points, six times the rejected ones and 36% more CPU time (18.3 against 13.4 seconds), so the deck sets xtrtol back to 7, the value of every other clocked run. The search run then cost about 11.6 CPU seconds per simulated microsecond. Only tt ran. No other corner, no mismatch sample and no other supply were run, and tests/test_full_trim.tcl checks the deck on a stub core only. A first attempt ended after 15 s, when every trim-bench process on the machine was stopped to end another trim run, and the run above was started again in a session of its own.

6 Design failures, linear array and per-sample fit
==================================================

The third core keeps the error amplifier, mirror tree, comparator and level shifters of the second. Its array is redrawn from identical cells, its clock generator is rebuilt with fewer devices, and the trimmed rows take their code from the model fitted for each corner and mismatch sample (the drift and duty rows from runs without a clock since section 6.6). Each failure below was met on the way, with its cause and its fix.

6.1 Cost of a clocked microsecond and the group size
----------------------------------------------------

The cost of the core was measured with the main bench at tt (an averaged operating point and 6 us of clocked core at 0.25 ns steps, four runs sharing the machine, working tree of commit 1a01a22). The drawn two-bank array took 58.6 CPU seconds. With schematic arrays in its place the bench took 52.3 seconds for the present array, 61.0 seconds for unit cells up to bit 2 and groups of eight from bit 3 (96 array devices), and 70.2 seconds for unit cells up to bit 1 and groups of four from bit 2 (144 array devices). Nearly all of it is the clocked run, since the operating points take about 1 CPU second. Groups of four from bit 2 cost about 1.5 CPU seconds more per clocked microsecond than groups of eight from bit 3, but leave every carry into a grouped bit short by 3r instead of 7r, where r is the part of a cell's parasitic that does not grow with its switches. With r near 0.5 fF and a mean LSB near 5.5 fF at fast_hot, 7r would use most of the 0.5 LSB budget, so groups of four from bit 2 were drawn, and the clock generator was rebuilt to pay for them.

6.2 Linear array
----------------

**Cell residue from the route.** On the first redrawn array, each cell's route rose through a slot beside a bottom dummy row and jogged under row 0. The part of a cell's parasitic that does not grow with its units was 1.30 fF at tt, bit 0 read 1.14 LSB, and the carries into bits 4 to 6 read 0.48 to 0.70 LSB. A run with the devices alone showed that the switch junctions give only 0.05 fF of it, so the residue is wiring (metal 4 over the plane costs about 0.17 fF per um). Removing the bottom dummy row and running each route straight into its column cut it to 0.49 fF. A tail in the slot beside each group cell's units, ending 2.5 um above its top unit, brings it to 0.017 fF at fast_hot (``bits`` bench).

**Coupling between neighbouring cells.** Two cells of one bit switch together, so their mutual coupling never counted, while a cell beside another bit kept it. Bit 6 then read 15.78 times bit 2. VSS shields between the columns fixed this.

**Banks apart.** PB's line ran closer to the cells' via stacks and the plane edge than PA's, and bank B's plate-node risers were 1.4 um longer, so PB carried 13.5 fF more wiring than PA and the banks differed by 0.33% at code 64. VSS shields on both sides of the three lines brought this to 0.12%, and risers of one height to 0.019% (``half`` bench, tt). The plate-node lines are shielded by VSS rather than by their own node as the plan draws them, which leaves 7.4 fF between PA and PB. That charge moves twice in each period, so it counts in the clocked runs and the fitted gain but only once in the array's AC benches.

**Sizing.** A 1.30 um unit (4.2 fF of MIM) gives a mean LSB of 6.51 fF at tt, and 16 plates of 6.09 um a bank put the fixed part at 1.50 pF with the plate node's wiring. The table gives the code for 10 uA at each corner, worked out from the main bench's output at code 64 and the bits bench's mean LSB on the drawing of commit ad7906b with the earlier clock generator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fixed part
     - Mean LSB
     - Output at code 64
     - Step
     - Code for 10 uA
     - Margin to 0 and 127
   * - tt
     - 1.498 pF
     - 6.512 fF
     - 10.214 uA
     - 0.365%
     - 58.2
     - 58 and 69
   * - slow_cold
     - 1.689 pF
     - 7.669 fF
     - 11.669 uA
     - 0.380%
     - 26.0
     - 26 and 101
   * - fast_hot
     - 1.320 pF
     - 5.519 fF
     - 8.868 uA
     - 0.351%
     - 100.1
     - 100 and 27

The steps of code lie between 0.925 and 1.045 mean LSBs at every corner and crossing, the half unit reads 0.499 to 0.500 LSB, and the array measures 339.3 by 33.5 um (11,349 um^2).

**Planted array fault.** The patch tests/faults/bit3_cell_gate_on_vss.patch ties the series gate of the first bit 3 cell in bank A to VSS instead of CODE3, in the generator and the schematic alike. DRC and LVS still pass, and the cell's four units never join PA. The ``code_step`` row catches it. On a copy of commit 1bce71b with the patch applied, the ``bits`` bench at tt reads -1.069 LSB for the step from code 7 to 8 (0.967 LSB without the patch), -1.081 LSB from 23 to 24 and 3.0 LSB for each carry into bit 4. In the ``signoff run signoff/etamir_scres.toml`` of that commit the faults check read the worst step as -1.099 LSB at fast_hot.

6.3 Clock generator
-------------------

**Device count.** The clock generator was rebuilt from 104 to 57 MOS devices: one master latch and a slave written on both sides through equal transmission gates, NOR phase drivers on a shared ENB pull-up, and a two-tap RC delay line. The main bench at tt dropped from 57.0 to 45.6 CPU seconds on the earlier array, and output 0 moved from 10.0155 to 10.0115 uA. Every MOS costs time at every iteration whether it switches or not, and with real phases the quiet part of each CLK period takes three Newton iterations per step instead of two, from trapezoidal ringing on stiff nodes. A smaller xmu cut the iterations by 12% but moved output 0 at tt by 0.29%, so it was not used.

**Slave written through NMOS only.** With plain NMOS pass devices the rising slave node waited for the keeper PMOS, the handover moved 0.19 ns at tt, and the two directions parted at -40 C. Full transmission gates brought the drift back to 0.021 ns.

**Handover overlap after the rebuild.** With 12 um PMOS and 2.5 um NMOS in the phase drivers the handover read -0.14 ns and output 0 at code 64 rose by 0.11%. Drivers of 10 um PMOS and 5 um NMOS give -0.054 to -0.075 ns at tt.

**Opening gap with a wider grounding pull-down.** Widening the grounding NMOS for the larger array's grounding load loaded ground_off, and the opening gap fell to 1.26 ns at fast_hot. A wider delay inverter and a 3 um pull-up on ground_off restored it to 1.77 ns, and it stays at 1.68 ns with about three times the grounding-gate load.

**Latch node dip.** With CLK at the top of the keeper stack, turning it on shared the hold node's charge with a discharged stack node, and hold fell to 1.23 V at 1.62 V at slow_cold. CLK now sits at the ground end with a 1 um restoring PMOS, and hold stays at 1.49 V or above.

The handover now moves 0.018 to 0.027 ns over temperature and AVDD and the grounding gaps are at least 1.77 ns (``clkgen`` bench at the three corners). Output 0 at code 64 moves by less than 0.001% between 40, 50 and 60% CLK duty at tt and fast_hot.

6.4 Per-sample fit and clocked starts
-------------------------------------

**Both series phases high at the averaged operating point.** In mismatch sample 1 at tt the operating point of the core with CLK low held both slaves of the toggle stage high, so both banks sat on node A. A ``.nodeset`` from the power-down point did not hold, because ngspice fell back to gmin stepping. The start now takes the clock generator's nodes from a power-down operating point, runs 20 ns with CLK low, and fails unless exactly one series phase is high.

**Node A's own capacitance counted as Cs.** At fast_hot the model picked code 106, where the transistors read +0.99% and the model disagreed by -0.88%. The array's own capacitance at node A (53 to 57 fF with both banks off) never leaves node A, yet the fit counted it in Cs. It now counts in CB.

**Node A started from the short run.** On the linear array with the rebuilt clock generator every gain run at tt, slow_cold and fast_hot ended unsettled, 0.12 to 0.18% apart between its last two microseconds. The sawtooth's low point was worked out from node A at the end of the 20 ns run with CLK low, where the joined bank, still at its power-down level, had shared CB's charge and left node A at 0.31 V, so the clocked run started from 0.28 V instead of 0.46 V. Node A now comes from the averaged operating point itself.

**Clocked-to-averaged ratio.** On the linear array the settled clocked output at tt, code 64, reads 2.9% above the averaged operating point (10.245 against 10.032 uA from a start already divided by 1.008), so clocked starts divide the averaged resistor by 1.029 unless the fit has measured its own ratio. At slow_cold the loop removes only a factor of about 1.5 of the start's error each microsecond, and a run at code 30 read 0.023% between its last two microseconds at 8 us, so the longest run is 10 us.

**Model slope across the code range.** With the gain fitted at code 64, the trim bench at slow_cold picked code 26, where the transistors read 9.917 uA (-0.84%) and the model 9.980 uA, 0.64% apart against the 0.5% of the specification (commit 2cad793). At tt (code 58) and fast_hot (code 95) the model read +0.09% and -0.31% from the transistors. Over those 38 codes the transistors behave as if the array's fixed part were about 78 fF smaller than its AC value, and the cause was not found. The gain run is now made at the code whose model current, at the assumed clocked-to-averaged ratio, lies nearest 10 uA. The same three corners then picked codes 58, 28 and 94 (gain runs at 58, 26 and 98), with output 0 at +0.06%, +0.13% and +0.004% and the model at -0.0003%, -0.04% and -0.14% from the transistors, and the search ended on the best code at each (commit 15decb3). Where the search lands on the gain run's code, that run stands for the picked code's run, and the model then meets the transistors by construction (section 6.5).

**Checkpoints.** Every settled clocked run checks its four outputs at 2 us (4 us in the whole run on commit 44a9196, 3 us up to commit 39048ad, section 6.6) and each whole microsecond after, and ends at the first checkpoint where the means of the two microseconds before it agree within 0.02%. The stops watch a ramp node, because a stop on time adds a breakpoint that moved the 5 to 6 us mean of the tt main run by 0.037%. ngspice applies the ``.ic`` lines of the clocked start again at each resume, which moved that mean by 0.012% at tt and not at all at fast_hot.

**Clock generator half on at the averaged point.** The whole run on commit acde4a7 lost mismatch sample 4 at tt. Its averaged operating point left bank B's series phase at 0.68 V beside both grounding phases high, a DC path from node A through bank B that ran the tree at 27 uA, so the gain run started 18% high and was still unsettled at 10 us. With the clock stopped the same state held IOUT0 at 1.37 V in the offset deck, so the bisection around a 0.5 V source never crossed the trip point. The short run now holds only the clock generator's own nodes at their power-down values and lets its initial operating point solve every other node, and the offset bisection is centred where the pin sits at VREF after a first trial measures the pin's shift.

**Step too coarse at ff and -40 C.** In the same run the drift bench at fast_hot lost its condition at -40 C and 1.98 V: the microsecond means of output 0 wandered by about 0.1% (10.006 to 10.017 uA) up to 10 us, with or without the checkpoints' resumes. The same deck at 0.125 ns settled to seven digits at 9.9450 uA by 4 us, 0.65% below the 0.25 ns figure. A run left unsettled at 0.25 ns is therefore run once more at 0.125 ns before it is refused. At 105 C the two steps differed by 0.07% (main deck at fast_hot, 8.9263 against 8.9329 uA).

**Comparator offset.** Each bisection trial of the offset in the core costs an operating point of the whole core, more than its 260 ns of transient, so a strobe 160 ns earlier saved only 7% while eight trials over +/-2.5 mV instead of ten over +/-10 mV saved 24% at the same 20 uV bracket (offset deck at tt, 34.6 and 26.4 CPU seconds, both 11.2 uV).

6.5 Start-up benches, step accuracy and cost
--------------------------------------------

**Start-up runs at 1 ns.** The start and late-clock decks stepped at 1 ns, which the notes above judged close enough for rows that span 7.5 to 12.5 uA. A 30 us start run at slow_cold with output 0's microsecond means printed showed the output wandering between 7.4 and 10.6 uA from 15 to 30 us, so the 28 to 30 us window that gave 9.76 uA in the whole run on commit 44a9196 could as well have read below the row's 7.5 uA. The same deck at 0.25 ns settled within 0.02% at 11.742 uA by 27 us, the main bench's figure at slow_cold to five digits. Both decks now step at 0.25 ns and end at the first whole microsecond, from 6 us after the ramp or the late clock, where the last two microsecond means of every output agree within 0.5%, and a run still unsettled at 40 or 60 us prints no figure. The 0.5% is fine against the rows' 7.5 to 12.5 uA and ends the runs sooner than the 0.02% of the clocked rows held to 1%. The late-clock row is taken on the settled output instead of 25 us after the clock. At fast_hot the two decks read 8.926 uA (``signoff sim`` of start and start_late at slow_cold and fast_hot, working tree of commit 0909382).

**Accuracy of the 0.25 ns step.** Clocked decks of the whole run on commit 44a9196 were rerun over 10 us from the same clocked start with other steps (trapezoidal, KLU). At tt, 27 C and 1.8 V (code 58, the trim fixture) the 0.25 ns run settled at 10.0046 uA and the 0.1 ns run at 10.0306 uA, 0.26% higher, and 0.05 ns agreed with 0.1 ns within 0.02% at 5 us. At ss, -40 C and 1.62 V (code 28) the 0.25 ns means drifted between 10.031 and 10.033 uA against 10.024 uA at 0.1 ns, and at ff, -40 C and 1.98 V (code 94) they wandered between 10.006 and 10.019 uA against 9.9649 uA at 0.1 ns, which the rerun at 0.125 ns catches only when the wander exceeds the settling check. Every clocked figure therefore carries a step error of up to about 0.5% of its own, which is not separated from the margins of the trimmed (1%) and drift (1.5%) rows. Gear integration at 0.25 ns read within 0.07% of 0.1 ns at tt, and trapezoidal steps of 0.5 ns with trtol = 20 read within 0.06% at tt but 1.0% high at ff and -40 C. Neither costs less per simulated microsecond, because their step control took as many time points, so 0.25 ns stays.

**Cost.** The whole run on commit 44a9196 took 171 CPU minutes against 100. The following measures were taken.

- Every settled clocked run checks first at 3 us instead of 4 us. At tt the gain run's microsecond means from its clocked start read 10.00479, 10.00459 and 10.00456 uA, so the 3 us check already holds.
- The wake run ends at the first whole microsecond where every output has stayed within 0.5% of its mean over its final window and the two microsecond means of that window agree within 0.02%. With a final window of 4 us, checked from 9 us, it ended at 13 us at tt and 18 us at slow_cold instead of 20 us, with the wake-up at 6.73 and 10.54 us (6.78 and 10.57 us in the 20 us runs). The final window is now 2 us, checked from 7 us, and the run at fast_hot with outputs at 0.2 V ended at 10 us with the wake-up at 4.66 us (4.67 us in the 20 us run).
- Where the search picks the gain run's code, the trim bench takes the transistors' figure from that run instead of running the same core again. The model then meets the transistors exactly at that code, because its gain was fitted there.
- The drift bench starts each run with the clocked-to-averaged ratio of the last run at its temperature. With the fit's ratio from 27 C every run at -40 and 105 C after the first at that temperature took 5 us at tt.
- The offset in the fit takes six bisection trials instead of eight, which brackets the trip point within 40 uV.
- The offset bench strobes 20 ns into each trial instead of 200 ns and takes eleven trials instead of sixteen, a 10 uV bracket. At tt the sigma of its 30 samples read 0.3842 mV against 0.3855 mV before, and the bench took 60 CPU seconds instead of about 165.
- At ff a 0.25 ns run's microsecond means can wander by 0.02 to 0.03% without settling. The gain run at fast_hot ran the whole 10 us at 0.25 ns before its rerun at 0.125 ns, which took another 6 us from the start that the 0.25 ns run had used. From the third checkpoint a 0.25 ns run whose unsettled change between microsecond means has not shrunk below 0.9 of the one before now ends there, because a settling loop shrinks it to at most 0.67 (slow_cold). The rerun at 0.125 ns starts from output 0's last mean at 0.25 ns.

The start-up decks at 0.25 ns cost more than at 1 ns (262 and 326 CPU seconds at slow_cold, settled to 0.1%, against about 220 and 280).

The whole run of ``.ci/run`` on a clean clone of commit d3f3571, with the measures above except the last three changes below, ended SIGNOFF PASS for both configurations in 26.3 minutes and 166.7 CPU minutes (9,860 s of user and 144 s of system time). The split from the run folders' file times was drift 50.2, trim 45.3, wake 23.5, start_late 15.8, start 11.9, supply 6.0, main 3.5, offset 3.0 and the rest 2.6 minutes. The wake runs held 86 us of clocked core instead of 120 us, but took 1,407 CPU seconds, 16.4 a microsecond against 12.8 in the run on commit 44a9196 and about 11 for the same deck alone. The same 4 us deck of the core at tt took 45 CPU seconds alone, 47.8 with four copies side by side, 52.0 with six and 58.9 with eight, so the machine's shared caches and memory add about a third at eight runs, and the machine's own speed moved too: the same deck took 39 CPU seconds beside three other runs early in the session and 42 to 46 seconds alone later. The shorter runs therefore cut the run's CPU time by only 3%. Three more changes followed: the sign-off runs on at most six cores, the wake run's final window is 2 us, and the start-up decks settle to 0.5% instead of 0.1%.

The whole run of ``.ci/run`` on a clean clone of commit 711d3cb with an empty HOME ended SIGNOFF PASS for both configurations in 27.0 minutes and 148.8 CPU minutes (8,794 s of user and 135 s of system time). That is under the plan's upper bound of 150 CPU minutes and still over the 100 CPU minutes that keep a 2-core machine well inside CI's 120 minutes. The table gives the split by bench from the first and last file times of each run folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - drift (fit, reference, four conditions, temperature box, duty)
     - 3
     - 47.5
   * - trim (fit and picked code)
     - 13
     - 37.4
   * - wake (two output voltages)
     - 6
     - 17.5
   * - start_late
     - 3
     - 16.9
   * - start
     - 3
     - 10.4
   * - supply
     - 3
     - 6.4
   * - main
     - 3
     - 3.1
   * - offset (comparator alone)
     - 90
     - 2.8
   * - pd, active, match, stab
     - 50
     - 2.4

Of the 68 settled clocked runs, 23 ended at the 3 us checkpoint, 16 at 4 us, 20 at 5 us, 5 at 6 us and 4 at 7 or 8 us, and four runs at ff were rerun at 0.125 ns (three gain runs and the drift bench's condition at -40 C and 1.98 V). The wake runs ended at 10 to 18 us and the start-up runs at 16 to 23 us (start) and 35 to 38 us (start_late). The budget of 100 CPU minutes is not met. The trim, drift, main and active benches hold those 68 runs and 16 offset bisections of the whole core, and the wake and start-up runs about 170 us of clocked core more beside the late-clock runs' 75 us without a clock, which at the 12 to 16 CPU seconds that a clocked microsecond costs on this machine under load leaves no room for 100 minutes without fewer runs. No row's coverage was cut to reach it.

6.6 Drift time-out and cost on a slower machine
-----------------------------------------------

**Drift run past its time limit.** The CI run on commit 39048ad failed its spec check after 86 minutes: the drift bench at fast_hot, which held the fit, seven drift runs and five duty runs, ran past its 60-minute limit. The same run on a clean clone of that commit took 3,531 s there and 466 CPU minutes in all (27,717 s user and 247 s system), against 148.8 on commit 711d3cb with the same design. The machine itself had slowed. The 1 us clocked deck of the main bench at tt took 29 CPU seconds alone early in this session and 56 seconds alone an hour later, and six copies side by side took 53 to 61 seconds each. CPU minutes taken at different times of day therefore differ by up to a factor of two for the same work.

**Runs without a clock choose the held code.** The drift and duty rows need a code chosen at 27 C and 1.8 V, not the trimmed code itself. Both benches now take the code nearest 10 uA from the array's AC runs and the averaged loop at 27 C and 1.8 V (the gain run's code), which drops the comparator bisection and the clocked gain run from each. At fast_hot that had cost a 6 us gain run and its 4 us rerun at 0.125 ns. The duty runs moved into a bench of their own (``duty``, figure duty.shift_pct), so no single run holds twelve settled runs. At tt the held code was 58, the trimmed code, and the drift ranged from -0.187 to +0.472% (``signoff sim`` of the drift bench at tt, on the working tree that became commit 0ce8210).

**Averaged resistor's own draw.** In the ten-sample run on commit 39048ad the gain runs ended at 3 to 7 us, while the runs at the picked code, started with each sample's measured ratio, ended at 3 us. The clocked-to-averaged ratio read 1.0266 to 1.0391 over the samples against 1.0290 at tt. The kit resistor of the averaged start takes its own mismatch draw, and with the value that the averaged operating point reads (node A over the body's current) the ratios of samples 4, 5, 9 and 10 fell to 1.0274 to 1.0294. The start now corrects the resistor's length once where it reads more than 0.03% off. Gain runs of samples 1 and 2 then ended at 3 us instead of 5 and 4 us, with the trimmed output at +0.0762 and -0.1129% against +0.0753 and -0.1124% before.

**Start ratio by process.** The gain run's ratio at 27 C and 1.8 V read 1.019 on ss and 1.041 on ff, so a start with the typical 1.029 was 1% off at slow_cold and took 8 us. Starts take the ratio of their process where signoff names it. The gain runs at slow_cold and fast_hot then ended at 3 and 4 us, with no rerun at 0.125 ns at fast_hot, and the trimmed outputs read +0.0893 and -0.0111% (``signoff sim`` of the trim bench on the working tree that became commit 0ce8210, before the first checkpoint moved to 2 us).

**First checkpoint at 2 us.** With starts this close, the means of the first two microseconds already agree within 0.02% in most runs (tt main deck from its clocked start: 10.24502 and 10.24561 uA, final 10.2464 uA), so every settled run now checks first at 2 us. With the wander rule still applied from the third checkpoint, now 4 us, three of the first six drift runs at fast_hot went to 0.125 ns while their loop still settled, so the wander rule now starts at the fourth checkpoint, 5 us, as before.

**Offset bisection.** Each of the seven operating points of the offset deck solved the whole core from nothing by gmin stepping, some 2,500 iterations and more than half of the deck's 184 CPU seconds at tt. The first run, which finds the pin's shift, now seeds every trial's operating point with its own initial solution, and the breakpoints around the decision end at 212 ns instead of 224 ns. The offset agrees within 0.5 uV at tt, slow_cold, fast_hot and samples 1 and 7, for 51 to 70 CPU seconds instead of 144 to 211. The seed must come from that run itself: the comparator's output latch holds either state with the strobe low, and an operating point with the same nodes held by sources picked the other state at fast_hot and turned -39.3 uV into +38.7 uV. At the corners without mismatch the figure is half the 78 uV bracket either side of a trip point within 13 uV of zero, so its sign there carries no meaning.

**Start-up runs in two phases.** The late-clock run stepped its first 25 us, with no clock at all, at 0.25 ns. Both start-up benches are now one command bench (``benches/start.tcl``) that runs the ramp at a coarse step up to the handover, writes every node voltage, and continues from that state at 0.25 ns. Without a clock the late case steps at 2 ns, where the idle current lay within 0.15% and every node at 25 us within 0.2 mV of the 0.25 ns run at tt and slow_cold (10 ns read the idle current 0.5% low at slow_cold). The ramp case steps at 1 ns with the clock running, and the 6 us at 0.25 ns before its first checkpoint settle out what the coarse step leaves: the settled outputs agreed within 0.03% with the single 0.25 ns run at all three corners and ended at the same checkpoint. The late-clock run at tt took 419 CPU seconds instead of 1,183, and the ramp run 390 to 493 instead of 796.

**Tried without a gain.** ngspice's device bypass took 19% off a clocked microsecond but made the microsecond means of the tt main deck scatter by nearly 0.4%. Gear integration with steps up to 1 ns took as much time as trapezoidal steps at 0.25 ns, because the clock generator's edges hold the step down either way, and read 0.09 to 0.14% above a 0.1 ns trapezoidal run, against 0.27% below it for 0.25 ns trapezoidal steps.

The whole run of ``.ci/run`` on a clean clone of commit 0ce8210 with an empty HOME ended SIGNOFF PASS for both configurations in 62.6 minutes and 350.5 CPU minutes (20,813 s of user and 217 s of system time), against 466 CPU minutes for the run on commit 39048ad on the same machine. The 100 CPU-minute budget is still missed, by a factor of 3.5. The table gives the split by bench from the first and last file times of each run folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - drift (reference, four conditions, temperature box)
     - 3
     - 79.4
   * - trim (fit and picked code)
     - 13
     - 68.5
   * - wake (two output voltages)
     - 6
     - 64.1
   * - duty
     - 3
     - 34.9
   * - start
     - 3
     - 30.6
   * - start_late
     - 3
     - 25.8
   * - supply
     - 3
     - 13.3
   * - main
     - 3
     - 11.1
   * - offset (comparator alone)
     - 90
     - 5.9
   * - flow, pd, active, match, logic, stab
     - 42
     - 10.6

Of the 62 settled clocked runs, 10 ended at the 2 us checkpoint, 19 at 3 us, 14 at 4 us, 17 at 5 us and 2 at 6 us, and no run went to 0.125 ns. The longest bench run, drift at fast_hot, took 31 minutes against its 60-minute limit. The wake benches, unchanged since commit 711d3cb, held 82 us of clocked core and took 64.1 minutes, against 86 us and 17.5 minutes in the run on that commit, which measures the machine rather than the benches. To reach 100 CPU minutes at this machine's speed, the clocked microseconds of the sign-off would have to fall by about two thirds again, which no change above comes near without fewer runs, and no row's coverage was cut.
