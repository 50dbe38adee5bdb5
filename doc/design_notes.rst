.. ===========================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ===========================================================================

=====================
Etamir design notes
=====================

1 Design failures
=================

Each failure below was met while the blocks were designed, with its cause and its fix. Block runs were made in ngspice on the kit's typical, slow and fast models at the corners of the sign-off configuration.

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

2 Simulation cost
=================

A clocked transient of the whole core (190 MOS devices, 20 MHz, 1 ns edges) costs about 4.5 CPU seconds per simulated microsecond at tt when it runs alone and about 6 when eight simulations share the machine. The figures come from the ``main`` and ``wake`` runs of the first whole ``signoff run`` (12 us in 75 s, 61 us in 380 s) and from a lone 20 us run of the core (90 s). That run took 30.5 minutes on eight cores and 211 CPU minutes in all. The whole run that ``.ci/run`` made on a clean clone of commit b4fe822 took 30.7 minutes and 220 CPU minutes, most of it in the thirteen trim searches (about 70 us of clocked core each) and the three drift runs (eleven runs of 14 us each). On a machine with two cores the same run would take about two hours.

3 Review runs
=============

Two runs with no specification row of their own cover points of the review, made with ``make review`` (``signoff sim`` of the slew and phase benches at every corner).

The error amplifier pulls the gate line from AVDD to AVDD - 0.9 V in 2.8 us at tt, 3.2 us at slow_cold and 4.5 us at fast_hot after node A steps 100 mV below VREF, and slews at 1.4, 0.94 and 2.1 V/us once it moves. Most of the delay is the first stage leaving its power-down level. The wake-up of the whole core stays at 5.7 to 8.3 us (``wake`` bench).

The ``duty`` bench of the whole run on commit b4fe822 moves output 0 by -0.38% at tt when the CLK high time is 1 ns shorter, close to the 0.37% per ns that the plan predicts, and by -0.92% and +0.93% at 45% and 55% duty. That row is listed as open.

The phi1 width follows the CLK pin's high time within -0.07 to -0.27 ns at every corner, -40 and 105 C, and AVDD of 1.62 and 1.98 V. It moves by 0.15 ns between the two supplies, about 0.06% of output at 0.37% per ns. The non-overlap gaps lie between 1.7 and 5.0 ns. The gap before phi1 falls to 1.7 ns at fast_hot, -40 C and 1.98 V, below the 2 ns that the plan budgets, while the phases still never overlap.
