* ==========================================================================
* etamir_ota.spice  Node A error amplifier with own bias
* ==========================================================================

.subckt etamir_ota AVDD VSS INP INN OUT EN ENB

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* Beta multiplier near weak inversion. Its current is close to PTAT over R,
* so the degenerated Gm of the input stage and GBW follow 1/(R Cc). At
* 1 um the NMOS pair moved every bias current by up to 2% per 100 mV of
* AVDD, so it is 4 um long.
XMB1  nbias  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ 0.5 uA unit
XMB2  pbias  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ matched to XMB1
XMB3  nbias  nbias  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ long for supply rejection
XMB4  pbias  nbias  bias_r   VSS  sky130_fd_pr__nfet_01v8 w=2    l=4   m=8 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ K = 8
XRB   bias_r VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=145                                                    $ 145 kOhm, 0.58 uA at tt
XCPB  pbias  AVDD   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                              $ 1 pF, pbias follows AVDD above 1 MHz

* start-up
* The kick node is precharged in power-down, so the bias starts within
* 0.5 us of EN. The weak stack only serves an AVDD ramp with EN held high.
XMS1a kick1  VSS    AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ weak pull-up stack, 0.26 uA
XMS1b kick2  VSS    kick1    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ second of four
XMS1c kick3  VSS    kick2    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ third of four
XMS1d kick   VSS    kick3    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ fourth of four
XMS2  kick   nbias  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=4   m=2 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ twice XMB3, beats the stack at every corner
XMS3  pbias  kick   kick_s   VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=20  ad=0.174  as=0.174  pd=1.78   ps=1.78         $ weak, avoids a deep pbias undershoot
XMS4  kick_s EN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58         $ blocks the kick in power-down

* folding sink bias
XMBF  fold_bias pbias AVDD   AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ one unit
XNBF  fold_bias fold_bias fold_r VSS sky130_fd_pr__nfet_01v8 w=4 l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58         $ replica of XN1
XRBF  fold_r VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=300                                                    $ replica of XRN1

* folding cascode bias
XMBC  cascode pbias AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ one unit
XNBC  cascode cascode cascode_r VSS sky130_fd_pr__nfet_01v8 w=2  l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ like XC1 at twice its current
XRBC  cascode_r VSS VSS      sky130_fd_pr__res_high_po w=0.35 l=550                                                    $ folds near 0.3 V

* output sink bias
* The cascoded replica sets the sink current at the sink's own V_DS. The
* two gate lines are bypassed to VSS, because the gate line's AVDD ripple
* reached them through the sink's gate-drain capacitance.
XMBN  nsink  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   m=2 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ two units, fast start
XNBS  nsink  sink_cas nsink_d VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5 m=2 ad=0.58 as=0.58 pd=4.58  ps=4.58         $ two units of XM6C
XNBN  nsink_d nsink VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   m=2 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ two units of XM6
XMBK  sink_cas pbias AVDD    AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   m=2 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ two units, fast start
XNBK  sink_cas sink_cas VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=8   m=2 ad=0.174 as=0.174 pd=1.78  ps=1.78         $ weak, XM6 near 0.13 V at slow_cold
XCNS  nsink  VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                              $ 1 pF
XCSC  sink_cas VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                              $ 1 pF

* --------------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------------
* The 20 MHz sawtooth of node A would otherwise rectify in the pair, because
* the source resistors are bypassed by the source capacitance at 20 MHz.
XRF   INP    input_f VSS     sky130_fd_pr__res_high_po w=0.35 l=50                                                     $ 50 kOhm
XCF   input_f VSS   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                                        $ 1 pF, pole near 3 MHz

XMT   tail   pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ 0.58 uA at tt
XRS1  tail   source_p VSS    sky130_fd_pr__res_high_po w=0.35 l=470                                                    $ 0.47 MOhm, sets Gm with 1/gm
XRS2  tail   source_n VSS    sky130_fd_pr__res_high_po w=0.35 l=470                                                    $ matched to XRS1
XM1   fold_p input_f source_p tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ lvt for 0.5 V input at 1.62 V, area for offset
XM2   fold_n INN    source_n tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ matched to XM1

* folding
* The sinks carry the whole tail, so either cascode may run dry while the
* pair slews but the fold nodes never leave their sinks.
XN1   fold_p fold_bias sink_p VSS sky130_fd_pr__nfet_01v8 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58         $ equal to the tail
XN2   fold_n fold_bias sink_n VSS sky130_fd_pr__nfet_01v8 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58         $ matched to XN1
XRN1  sink_p VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=300                                                    $ 0.15 V, leaves stage1 room at ss
XRN2  sink_n VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=300                                                    $ matched to XRN1
XC1   stage1 cascode fold_p VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ half the tail in balance
XC2   mirror cascode fold_n VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ matched to XC1

* load
* Degeneration keeps the lvt mismatch small against Gm. Without the
* cascodes the systematic offset followed the driver's V_SG, 0.9 mV from
* -40 to 105 C.
XL1   load_p1 mirror load_s1 AVDD sky130_fd_pr__pfet_01v8_lvt w=3  l=3   ad=0.87   as=0.87   pd=6.58   ps=6.58         $ small gate, mirror pole near 1 MHz
XL2   load_p2 mirror load_s2 AVDD sky130_fd_pr__pfet_01v8_lvt w=3  l=3   ad=0.87   as=0.87   pd=6.58   ps=6.58         $ matched to XL1
XLC1  stage1 pcas   load_p1  AVDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ cascode
XLC2  mirror pcas   load_p2  AVDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ matched to XLC1
XRL1  AVDD   load_s1 VSS     sky130_fd_pr__res_high_po w=0.35 l=1400                                                   $ 1.4 MOhm, 0.35 V at tt
XRL2  AVDD   load_s2 VSS     sky130_fd_pr__res_high_po w=0.35 l=1400                                                   $ matched to XRL1

* load cascode bias
XRPC  AVDD   pcas_r VSS      sky130_fd_pr__res_high_po w=0.35 l=700                                                    $ half of XRL1 at twice the current
XLPC  pcas   pcas   pcas_r   AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4  ad=0.435 as=0.435 pd=3.58  ps=3.58         $ weak, loads at 0.15 to 0.25 V V_SD
XNPC  pcas   fold_bias pcas_n VSS sky130_fd_pr__nfet_01v8 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58         $ sink unit
XRPN  pcas_n VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=300                                                    $ copy of XRN1

* --------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------
* Above the dominant pole XCC makes the driver a diode to AVDD, so the gate
* line follows AVDD. The sink is cascoded because its gate-drain
* capacitance and output conductance set the supply ripple that remains.
* XRZ puts a zero near the node A pole, which holds the margin where Gm is
* highest (ss, res and cap low, -40 C).
XM5   OUT    stage1 AVDD     AVDD sky130_fd_pr__pfet_01v8 w=100  l=0.5 nf=4 ad=14.5 as=21.75 pd=51.16 ps=76.74     $ 20 uA, gm/I near 17
XM6C  OUT    sink_cas sink_d VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5 m=34 ad=0.58 as=0.58 pd=4.58  ps=4.58         $ cascode
XM6   sink_d nsink  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   m=34 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ 20 uA at tt, 17 times XNBN
XCC   OUT    comp   sky130_fd_pr__cap_mim_m3_1 w=59 l=59                                                              $ 7 pF, GBW near 33 kHz
XRZ   comp   stage1 VSS      sky130_fd_pr__res_high_po w=0.35 l=45                                                     $ 45 kOhm

* --------------------------------------------------------------------------
* Wake-up boost
* --------------------------------------------------------------------------
* A replica of the mirror tree senses OUT. While the tree carries less than
* about half its current and the INN half of the pair is nearly starved
* (INP far below INN), the shortfall is mirrored into stage1. The peak of
* 2 uA stays below what XCC passes while the sink pulls the gate line, so
* the driver never turns off and the gate line stops where the boost does.
XMR   sense  OUT    AVDD     AVDD sky130_fd_pr__pfet_01v8 w=4    l=11.5 ad=1.16  as=1.16   pd=8.58   ps=8.58         $ 1/19 of a mirror unit
XMR1  sense  sense  VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29   as=0.29   pd=2.58   ps=2.58          $ small gate, fast sense node
XMR2  excess sense  VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29   as=0.29   pd=2.58   ps=2.58          $ 1:1 with XMR1
XMTH  excess pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ threshold, I_b / 2
XMD   excess excess VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ small, fast turn-off
XMK   boost  excess boost_s  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gain 4
XMKS  boost_s armed VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5 m=2 ad=0.29 as=0.29 pd=2.58   ps=2.58          $ arming switch

* arming from the INN half
* The copy of the load carries the sink less the INN current: half the
* tail in balance, all of it with INN starved, none with INP starved. The
* threshold sink lies between the first two.
XMY   armed  mirror arm_s    AVDD sky130_fd_pr__pfet_01v8_lvt w=3  l=3   ad=0.87   as=0.87   pd=6.58   ps=6.58         $ copy of XL2
XRY   AVDD   arm_s  VSS      sky130_fd_pr__res_high_po w=0.35 l=1400                                                   $ copy of XRL2
XMA   armed  fold_bias arm_r VSS  sky130_fd_pr__nfet_01v8 w=4    l=8   ad=1.16   as=1.16   pd=8.58   ps=8.58         $ sink unit
XRA   arm_r  VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=400                                                    $ 4/3 of XRN1, 3/4 of the tail

* boost mirror
* The bleed holds boost at AVDD against the leakage of XMK at 105 C, which
* would otherwise reach stage1 as an offset and load the OTA gain.
XMBD  boost  boost  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58          $ short, fast boost node
XMBL  boost  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ 50 nA bleed
XMBO  stage1 boost  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 m=2 ad=0.29 as=0.29 pd=2.58  ps=2.58          $ gain 2, 2 uA peak at tt

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
XPOUT OUT    EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58         $ 35 pF to AVDD in 0.8 us at slow_cold
XPST  stage1 EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ holds XM5 off
XPMR  mirror EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPPC  pcas   EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPPB  pbias  EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPBO  boost  EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPKK  kick   EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ precharge
XPNB  nbias  ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPFB  fold_bias ENB VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPCB  cascode ENB   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPNS  nsink  ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ holds XM6 off
XPSC  sink_cas ENB  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPEX  excess ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPAR  armed  ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node

.ends etamir_ota
