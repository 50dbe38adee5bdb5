* ============================================================================
* etamir_levelup.spice   DVDD to AVDD level shifter
* ============================================================================

.subckt etamir_levelup DVDD AVDD VSS IN OUT

* The sizes balance the rise and fall delays to within 0.1 ns, because the
* switched-capacitor phase follows the shifted clock high time.

* ---------------------------------------------------------------- input -----
XI1N INB   IN    VSS  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak, threshold near DVDD/2 on 1 ns edges
XI1P INB   IN    DVDD DVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise starts the falling edge
XI2N INBUF INB   VSS  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum
XI2P INBUF INB   DVDD DVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ fast rise on the rising path

* ---------------------------------------------------------------- shifter ---
XNX  X     INBUF VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ overrides XPX at DVDD 1.62 V, AVDD 1.98 V
XNY  Y     INB   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as XNX
XPX  X     Y     AVDD AVDD  sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ X rise matches X fall
XPY  Y     X     AVDD AVDD  sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XPX

* ---------------------------------------------------------------- output ----
XONN OUT   X     VSS  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ low threshold takes the early part of X rise
XONP OUT   X     AVDD AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives 10 fF
* Y carries the same load as X, so both latch nodes switch alike.
XDMN YB    Y     VSS  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ copy of XONN
XDMP YB    Y     AVDD AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of XONP

.ends etamir_levelup
