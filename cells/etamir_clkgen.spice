* ============================================================================
* etamir_clkgen.spice    Two-bank clock divider and phase drivers
* ============================================================================

.subckt etamir_clkgen AVDD VSS CLK PDN PHIA PHIB GNDA GNDB EN ENB

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* EN drives about 0.2 pF of power-down gates across the core
XE1N   ENB            PDN            VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XE1P   ENB            PDN            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=4.5   l=0.35 ad=1.305  as=1.305  pd=9.58  ps=9.58 $ l=0.35, the 0.15 pfet leaks at fast_hot
XE2N   EN             ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XE2P   EN             ENB            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=9     l=0.35 ad=2.61   as=2.61   pd=18.58 ps=18.58 $ drives 0.2 pF of power-down gates

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* hold = NOT(ENB OR (CLK AND gated_b)) follows PDN while CLK is low and holds
* while CLK is high, so a release never cuts a short clock pulse into the
* toggle stage, and ENB clears it at once. The keeper uses gated_b in place
* of an inverted hold. Its pull-down conducts at the rising CLK edge until
* gated_b falls, so it is long and weak, with CLK at the ground end so that
* the charge shared with hold_n lands on the falling edge, where hold is
* unused.
XH1    hold           ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XH2    hold           gated_b        hold_n         VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ weak keeper, see above
XH3    hold_n         CLK            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XH4    hold_p         ENB            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78
XH5    hold           CLK            hold_p         AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78
XH6    hold           gated_b        hold_p         AVDD sky130_fd_pr__pfet_01v8 w=1     l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
* gated_b = NAND(CLK, hold)
XGA1   gated_b        CLK            gated_n        VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGA2   gated_n        hold           VSS            VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGA3   gated_b        CLK            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XGA4   gated_b        hold           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Delayed flip-flop clock
* ----------------------------------------------------------------------------
* The toggle stage is clocked through an RC delay, so both grounding phases
* fall before either series phase moves. A poly RC gives the delay with far
* less switched capacitance than a gate chain.
XR1    gated_b        delay1         VSS  sky130_fd_pr__res_high_po w=0.35 l=80 $ 75 kOhm against the gate of XD1
XD1N   delay1_b       delay1         VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26 $ long, limits crowbar on the slow edge
XD1P   delay1_b       delay1         AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.2   l=1    ad=0.348  as=0.348  pd=2.98  ps=2.98
XD2N   clock_db       delay1_b       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.6   l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78
XD2P   clock_db       delay1_b       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XD3N   clock_d        clock_db       VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XD3P   clock_d        clock_db       AVDD           AVDD sky130_fd_pr__pfet_01v8 w=2     l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Grounding pulse
* ----------------------------------------------------------------------------
* ground_off is high from the CLK rising edge until a second RC delay after
* delay1_b, which covers both non-overlap gaps of the bank that leaves and
* the bank that joins. It ends well inside the shortest CLK high time
* (20 ns), so only rising edges time it.
XR2    delay1_b       late           VSS  sky130_fd_pr__res_high_po w=0.35 l=80 $ as XR1
* ground_off = NOT((gated_b OR late) AND EN)
XO1    ground_off     gated_b        off_n          VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XO2    ground_off     late           off_n          VSS  sky130_fd_pr__nfet_01v8 w=0.6   l=1    ad=0.174  as=0.174  pd=1.78  ps=1.78 $ long on the slow input, as XD1N
XO3    off_n          EN             VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XO4    off_p          late           AVDD           AVDD sky130_fd_pr__pfet_01v8 w=3     l=1    ad=0.87   as=0.87   pd=6.58  ps=6.58
XO5    ground_off     gated_b        off_p          AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XO6    ground_off     EN             AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78

* ----------------------------------------------------------------------------
* Toggle stage
* ----------------------------------------------------------------------------
* One master latch and a slave written on both sides through equal gates, so
* a_slave and b_slave cross together at the same edge. The master samples
* PHIB, which equals a_slave while running and is a strong node that takes
* the master's charge without a glitch. Running, the stage needs no reset,
* because the first edge corrects any state.

* master
XMI1   master_in      clock_db       PHIB           VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ D = PHIB, so the stage toggles
XMI2   master_in      clock_d        PHIB           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA1N  master         master_in      VSS            VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA1P  master         master_in      AVDD           AVDD sky130_fd_pr__pfet_01v8 w=4     l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58 $ writes a_slave and its driver gates
XMA2N  master_b       master         VSS            VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMA2P  master_b       master         AVDD           AVDD sky130_fd_pr__pfet_01v8 w=4     l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMF1   master_in      clock_d        master_b       VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMF2   master_in      clock_db       master_b       AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* slave
XSA1   a_slave        clock_d        master         VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSA2   a_slave        clock_db       master         AVDD sky130_fd_pr__pfet_01v8 w=2.4   l=0.35 ad=0.696  as=0.696  pd=5.38  ps=5.38 $ wide, so the rising write keeps pace with the falling one
XSB1   b_slave        clock_d        master_b       VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSB2   b_slave        clock_db       master_b       AVDD sky130_fd_pr__pfet_01v8 w=2.4   l=0.35 ad=0.696  as=0.696  pd=5.38  ps=5.38
XSK1N  b_slave        a_slave        VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ keeper pair, weak against the writes
XSK1P  b_slave        a_slave        AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSK2N  a_slave        b_slave        VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSK2P  a_slave        b_slave        AVDD           AVDD sky130_fd_pr__pfet_01v8 w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Power-down sets a_slave low (bank A high) against the keeper PMOS only,
* since the clock is already held low. Without it, a supply that comes up
* in power-down can leave the pair undecided, and both banks would join
* node A at release until the first clock edge.
XAR1   a_slave        ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* PHIA = NOR(a_slave, ENB), PHIB = NOR(b_slave, ENB). From clock_d, the
* series phase that rises passes one falling slave write and one PMOS
* pull-up, and the one that falls a rising write and one NMOS pull-down, so
* both paths carry equal PMOS and NMOS delay and the handover moves little
* over temperature and AVDD. The rise is left slower than the fall because
* the joining switch conducts from 0.45 V and the leaving one until 1.0 V.
* Only one phase rises at a time, so the two share the ENB header.
XPH    phase_p        ENB            AVDD           AVDD sky130_fd_pr__pfet_01v8 w=12    l=0.35 ad=3.48   as=3.48   pd=24.58 ps=24.58
XAP1   PHIA           a_slave        phase_p        AVDD sky130_fd_pr__pfet_01v8 w=10    l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ sets the handover with XAP2
XAP2   PHIA           a_slave        VSS            VSS  sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XAP3   PHIA           ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBP1   PHIB           b_slave        phase_p        AVDD sky130_fd_pr__pfet_01v8 w=10    l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
XBP2   PHIB           b_slave        VSS            VSS  sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XBP3   PHIB           ENB            VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ unused in power-down, matches XAP3

* GNDA = NOR(ground_off, PHIA), GNDB = NOR(ground_off, PHIB)
XGP    ground_p       ground_off     AVDD           AVDD sky130_fd_pr__pfet_01v8 w=3     l=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58 $ shared, only one grounding phase rises at a time
XAG1   GNDA           ground_off     VSS            VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 $ wide, keeps the opening gap with a larger array
XAG2   GNDA           PHIA           VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XAG3   GNDA           PHIA           ground_p       AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XBG1   GNDB           ground_off     VSS            VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XBG2   GNDB           PHIB           VSS            VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBG3   GNDB           PHIB           ground_p       AVDD sky130_fd_pr__pfet_01v8 w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWPA PHIA VSS 30f
CWPB PHIB VSS 30f
CWGA GNDA VSS 20f
CWGB GNDB VSS 20f
CWEN EN   VSS 20f
CWEB ENB  VSS 20f
.ends etamir_clkgen
