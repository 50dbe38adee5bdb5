* ==========================================================================
* etamir_ota.spice  Node A error amplifier with own bias
* ==========================================================================

.subckt etamir_ota AVDD VSS INP INN OUT EN ENB

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* Beta multiplier near weak inversion. Its current is close to PTAT over R,
* so the degenerated Gm of the input stage and GBW follow 1/(R Cc).
XMB1  nbias  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ 0.5 uA unit, Vov near 0.2 V
XMB2  pbias  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ matched to XMB1
XMB3  nbias  nbias  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ short, keeps nbias fast at start
XMB4  pbias  nbias  bias_r   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   m=8 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ K = 8
XRB   bias_r VSS    VSS      sky130_fd_pr__res_high_po w=0.35 l=145                                                    $ 145 kOhm, 0.5 uA at tt

* start-up
* The kick node is precharged in power-down, so the bias starts within
* 0.3 us of EN. The weak stack only serves an AVDD ramp with EN held high.
XMS1a kick1  VSS    AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ weak pull-up stack, 0.26 uA
XMS1b kick2  VSS    kick1    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ second of four
XMS1c kick3  VSS    kick2    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ third of four
XMS1d kick   VSS    kick3    AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ fourth of four
XMS2  kick   nbias  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=1   m=2 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ twice XMB3, beats the stack at every corner
XMS3  pbias  kick   kick_s   VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=20  ad=0.174  as=0.174  pd=1.78   ps=1.78         $ weak, avoids a deep pbias undershoot
XMS4  kick_s EN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58         $ blocks the kick in power-down

* --------------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------------
* The 20 MHz sawtooth of node A would otherwise rectify in the pair, because
* the source resistors are bypassed by the source capacitance at 20 MHz.
XRF   INP    input_f VSS     sky130_fd_pr__res_high_po w=0.35 l=50                                                     $ 50 kOhm
XCF   input_f VSS   sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                                        $ 1 pF, pole near 3 MHz

XMT   tail   pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=5   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ 0.8 I_b, 0.4 uA
XRS1  tail   source_p VSS    sky130_fd_pr__res_high_po w=0.35 l=400                                                    $ 0.4 MOhm, sets Gm with 1/gm
XRS2  tail   source_n VSS    sky130_fd_pr__res_high_po w=0.35 l=400                                                    $ matched to XRS1
XM1   stage1 input_f source_p tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ lvt for 0.5 V input at 1.62 V, area for offset
XM2   mirror INN    source_n tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ matched to XM1

* load
* The load is degenerated like the pair, so its mismatch is not multiplied
* by gm_load / Gm. The 0.1 V drop is the most the pair allows at fast_hot.
XM3   mirror mirror mirror_s VSS  sky130_fd_pr__nfet_01v8 w=8    l=8   ad=2.32   as=2.32   pd=16.58  ps=16.58        $ area for offset, small enough for a 1 MHz mirror pole
XM4   stage1 mirror stage1_s VSS  sky130_fd_pr__nfet_01v8 w=8    l=8   ad=2.32   as=2.32   pd=16.58  ps=16.58        $ matched to XM3
XRL1  mirror_s VSS  VSS      sky130_fd_pr__res_high_po w=0.35 l=453                                                    $ 0.45 MOhm
XRL2  stage1_s VSS  VSS      sky130_fd_pr__res_high_po w=0.35 l=453                                                    $ matched to XRL1

* --------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------
XM5   OUT    stage1 VSS      VSS  sky130_fd_pr__nfet_01v8 w=60   l=1   ad=17.4   as=17.4   pd=120.58 ps=120.58       $ near weak inversion, 0.4 mS for the second pole
XM6   OUT    pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=1   m=8 ad=0.58 as=0.58 pd=4.58   ps=4.58         $ 20 uA, short to keep pbias light
XCC   OUT    stage1 sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1                                                          $ 8 pF, GBW about 24 kHz, loop margin at code 0

* --------------------------------------------------------------------------
* Wake-up boost
* --------------------------------------------------------------------------
* A replica of the mirror tree senses OUT. While the tree carries less than
* about half its current and the INN half of the pair is nearly starved
* (INP far below INN), the shortfall is mirrored 52 times into stage1.
* In steady state both conditions are false and the boost is off, so OUT
* stays linear up to AVDD - 0.3 V and the sawtooth cannot fire it.
XMR   sense  OUT    AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29   as=0.29   pd=2.58   ps=2.58         $ 1/50 of a w=40 l=4 reference device
XMR1  sense  sense  VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29   as=0.29   pd=2.58   ps=2.58          $ small gate, fast sense node
XMR2  excess sense  VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29   as=0.29   pd=2.58   ps=2.58          $ 1:1 with XMR1
XMTH  excess pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=2    l=8   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ threshold, I_b / 2
XMD   excess excess VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ small, fast turn-off
XMK   boost  excess boost_s  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gain 4
XMKS  boost_s armed VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5 m=2 ad=0.29 as=0.29 pd=2.58   ps=2.58          $ carries the 12 uA peak

* arming from the INN half
XMY   armed  mirror armed_s  VSS  sky130_fd_pr__nfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58         $ about half of the INN current, light on mirror
XRY   armed_s VSS   VSS      sky130_fd_pr__res_high_po w=0.35 l=906                                                    $ twice XRL1
XMA1  armed  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ 50 nA, arms below half the INN current

* boost mirror
* The bleed holds boost at AVDD against the leakage of XMK at 105 C, which
* would otherwise reach stage1 as an offset and load the OTA gain.
XMBD  boost  boost  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58          $ short, fast boost node
XMBL  boost  pbias  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=20  ad=0.29   as=0.29   pd=2.58   ps=2.58         $ 50 nA bleed
XMBO  stage1 boost  AVDD     AVDD sky130_fd_pr__pfet_01v8 w=1    l=0.5 m=13 ad=0.29 as=0.29 pd=2.58  ps=2.58         $ gain 13, 12 uA peak at tt

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
XPOUT OUT    EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58   ps=8.58         $ 35 pF to AVDD in 0.8 us at slow_cold
XPPB  pbias  EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPBO  boost  EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPKK  kick   EN     AVDD     AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42         $ precharge
XPNB  nbias  ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPST  stage1 ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, holds XM5 off
XPEX  excess ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node
XPAR  armed  ENB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42   ps=1.42          $ minimum, static node

.ends etamir_ota
