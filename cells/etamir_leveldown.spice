* ============================================================================
* etamir_leveldown.spice   AVDD to DVDD level shifter
* ============================================================================

.subckt etamir_leveldown AVDD DVDD VSS IN OUT

* ---------------------------------------------------------------- input -----
XI1N INB   IN    VSS  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XI1P INB   IN    AVDD AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.35, the 0.15 pfet leaks 0.1 uA/um at fast_hot
XI2N INBUF INB   VSS  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XI2P INBUF INB   AVDD AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XI1P

* ---------------------------------------------------------------- shifter ---
XNX  X     INBUF VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides XPX at AVDD 1.62 V, DVDD 1.98 V
XNY  Y     INB   VSS  VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNX
XPX  X     Y     DVDD DVDD  sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak against XNX
XPY  Y     X     DVDD DVDD  sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPX

* ---------------------------------------------------------------- output ----
XONN OUT   X     VSS  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one logic input
XONP OUT   X     DVDD DVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances XONN

.ends etamir_leveldown
