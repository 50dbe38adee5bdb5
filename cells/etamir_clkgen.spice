* ============================================================================
* etamir_clkgen.spice    Two-phase non-overlapping clock and enables
* ============================================================================

.subckt etamir_clkgen AVDD VSS CLK PDN PHI1 PHI2 EN ENB

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* Every PMOS is 0.35 um or longer: at 0.15 um the device leaks about 0.1 uA/um
* at ff, 105 C, which alone took 1.4 uA in power-down.
* EN drives about 0.2 pF of power-down gates across the core
XNE1 ENB PDN VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE1 ENB PDN AVDD AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNE2 EN  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE2 EN  ENB AVDD AVDD sky130_fd_pr__pfet_01v8 w=9.0 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ----------------------------------------------------------------------------
* Phase 1 path
* ----------------------------------------------------------------------------
* Gate, four matched delay stages and a driver. Every edge of CLK passes
* the same stages once rising and once falling, so phi1 keeps the CLK high
* time while its delay moves with corner.
XNG1 G1  CLK G1N  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG2 G1N EN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG1 G1  CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.35 ad=0.652 as=0.652 pd=5.08 ps=5.08
XPG2 G1  EN  AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.35 ad=0.652 as=0.652 pd=5.08 ps=5.08

* long-channel stages, each loaded by an NMOS gate capacitor
XND1 D1   G1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD1 D1   G1   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCD1 VSS  D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XND2 D2   D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 D2   D1   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCD2 VSS  D2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XND3 D3   D2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 D3   D2   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCD3 VSS  D3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XND4 D4   D3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 D4   D3   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCD4 VSS  D4   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* driver for the 4 um phase switch and its route
XNB1 PHI1 D4 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 PHI1 D4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58

* ----------------------------------------------------------------------------
* Phase 2 path
* ----------------------------------------------------------------------------
* phi2 = not (CLK or late phi1 or ENB). CLK takes it low ahead of phi1 by
* the phase 1 delay, and late phi1 holds it low for four more delay stages
* after phi1 falls, so both gaps are cut from phi2.
XNL1 L1   PHI1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL1 L1   PHI1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCL1 VSS  L1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNL2 L2   L1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2 L2   L1   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCL2 VSS  L2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNL3 L3   L2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3 L3   L2   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCL3 VSS  L3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNL4 L4   L3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL4 L4   L3   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCL4 VSS  L4   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

XNN1 N2  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNN2 N2  L4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNN3 N2  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three PMOS in series, wide because the regular PMOS is weak at 1.62 V
XPN1 P1N CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPN2 P2N L4  P1N  AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPN3 N2  ENB P2N  AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58

XNB2 N3   N2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 N3   N2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.35 ad=0.548 as=0.548 pd=4.36 ps=4.36
XNB3 PHI2 N3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 PHI2 N3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWP1 PHI1 VSS 10f
CWP2 PHI2 VSS 10f
CWEN EN   VSS 20f
CWEB ENB  VSS 20f
.ends etamir_clkgen

