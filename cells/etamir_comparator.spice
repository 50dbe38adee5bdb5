* ============================================================================
* etamir_comparator.spice   StrongARM comparator behind matched input filters
* ============================================================================

.subckt etamir_comparator AVDD VSS INP INN STROBE OUT EN

* ---------------------------------------------------------------- filters ---
* Both filters must stay identical, so the kickback of the input pair stays
* common mode although the pins see 50 kOhm and 1 kOhm sources.
XRP  INP   INPF VSS  sky130_fd_pr__res_high_po  w=1  l=400  $ 130 kOhm, tau 0.49 to 0.87 us
XRN  INN   INNF VSS  sky130_fd_pr__res_high_po  w=1  l=400  $ same as XRP
XCP  INPF  VSS       sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, common-mode kick below 0.5 V
XCN  INNF  VSS       sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ same as XCP

* ---------------------------------------------------------------- well ------
* The input pair sits in its own n-well, fed from AVDD through a low-pass.
* Tied to AVDD, its 0.85 pF of gate-to-well capacitance carried AVDD ripple
* into INPF and back through XRP onto IOUT0, 1.3 to 1.6% p-p for 100 mV.
XRW  AVDD  WELL VSS  sky130_fd_pr__res_high_po  w=0.35 l=400 $ 0.4 MOhm, carries only junction leakage
XCW  WELL  VSS       sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, well pole near 0.2 MHz

* ---------------------------------------------------------------- clock -----
* RESET = NAND(STROBE, EN)
XNS1 RESET STROBE NS   VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58   ps=8.58   $ drives the tail and five resets
XNS2 NS    EN     VSS  VSS   sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58   ps=8.58   $ series pair, twice the width
XPS1 RESET STROBE AVDD AVDD  sky130_fd_pr__pfet_01v8     w=4   l=0.35 ad=1.16 as=1.16 pd=8.58   ps=8.58   $ l=0.35, the 0.15 pfet leaks 0.1 uA/um at fast_hot
XPS2 RESET EN     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=4   l=0.35 ad=1.16 as=1.16 pd=8.58   ps=8.58   $ as XPS1

* ---------------------------------------------------------------- core ------
XMT  TAIL  RESET  AVDD AVDD  sky130_fd_pr__pfet_01v8     w=12  l=0.35 ad=3.48 as=3.48 pd=24.58  ps=24.58  $ 14.8 ns decision at slow_cold
XM1  DP    INPF   TAIL WELL  sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=10 ad=116 as=116 pd=800.58 ps=800.58 $ 800 um2, 0.55 mV pair sigma
XM2  DN    INNF   TAIL WELL  sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=10 ad=116 as=116 pd=800.58 ps=800.58 $ as XM1
XM3  OP    ON     DP   AVDD  sky130_fd_pr__pfet_01v8_lvt w=60  l=2 nf=6  ad=17.4 as=17.4 pd=120.58 ps=120.58 $ lvt to latch at 1.62 V, 120 um2 for offset
XM4  ON    OP     DN   AVDD  sky130_fd_pr__pfet_01v8_lvt w=60  l=2 nf=6  ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as XM3
XM5  OP    ON     VSS  VSS   sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32 as=2.32 pd=16.58  ps=16.58  $ 16 um2: at ff, 105 C the pair gains little before the latch
XM6  ON    OP     VSS  VSS   sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32 as=2.32 pd=16.58  ps=16.58  $ as XM5

* reset switches
* TAIL is pulled to VSS in reset. Left floating, it drifts for tens of
* microseconds and couples a slow common-mode step that the unequal source
* impedances turn into 0.1 mV of differential error.
XR1  DP    RESET  VSS  VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ clears 0.3 pF in a few ns
XR2  DN    RESET  VSS  VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ as XR1
XR3  OP    RESET  VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ small output node
XR4  ON    RESET  VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XR3
XR5  TAIL  RESET  VSS  VSS   sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ holds TAIL between strobes

* ---------------------------------------------------------------- latch -----
* equal loads on OP and ON
XIP1 OPB   OP     VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum load on OP
XIP2 OPB   OP     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=2   l=0.35 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ balances XIP1
XIN1 ONB   ON     VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XIP1
XIN2 ONB   ON     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=2   l=0.35 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ as XIP2

* set side, Q = NAND(ONB, QB)
XQ1  Q     ONB    QS   VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum
XQ2  QS    QB     VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum
XQ3  Q     ONB    AVDD AVDD  sky130_fd_pr__pfet_01v8     w=1   l=0.35 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum, low leakage length
XQ4  Q     QB     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=1   l=0.35 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XQ3

* reset side, QB = NAND(OPB, Q, EN), so OUT is low while EN is low
XB1  QB    OPB    QR1  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum
XB2  QR1   Q      QR2  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum
XB3  QR2   EN     VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ minimum
XB4  QB    OPB    AVDD AVDD  sky130_fd_pr__pfet_01v8     w=1   l=0.35 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XQ3
XB5  QB    Q      AVDD AVDD  sky130_fd_pr__pfet_01v8     w=1   l=0.35 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XQ3
XB6  QB    EN     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=1   l=0.35 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ as XQ3

* ---------------------------------------------------------------- output ----
XO1  OUT   QB     VSS  VSS   sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58   $ drives the level shifter input
XO2  OUT   QB     AVDD AVDD  sky130_fd_pr__pfet_01v8     w=2   l=0.35 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ balances XO1

.ends etamir_comparator
