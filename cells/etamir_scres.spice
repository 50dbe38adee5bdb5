* ============================================================================
* etamir_scres.spice    Two-bank trimmed switched-capacitor resistor
* ============================================================================

.subckt etamir_scres A VSS PHIA PHIB GNDA GNDB CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 CODE6 HALF

* Each bank joins node A for one whole CLK period while the other is
* grounded. Both banks take the same code. Every bit cell grounds its own
* top plate from the bank's grounding phase, so the array needs no code
* inverters and no DVDD, and an unused bit never floats.

* ----------------------------------------------------------------------------
* Bank A
* ----------------------------------------------------------------------------
* series switch: 16/0.15 is 152 Ohm at ss, 105 C, 1.62 V, R_on Cs 0.28 ns
XSA   A    PHIA PA   VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* grounding switch: R_on Cs near 1.5 ns, 30 time constants in each half
XGA   PA   GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed part, 16 plates of 75 fF, 1.2 pF, centring the trim range on the
* drawn array with its parasitics
XFA   PA   VSS  sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=16 mult=16

* Bit 0 is two half-unit cells, each with its own switch pair, so the
* half unit is half an LSB whatever the parasitics of a cell.
XC0A1 T0A1 VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XS0A1 PA   CODE0 T0A1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0A1 T0A1 GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0A2 T0A2 VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XS0A2 PA   CODE0 T0A2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0A2 T0A2 GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bits 1 to 6, 1.62 um units of 6.25 fF; series switches keep R_on C
* at or below 0.3 ns at ss, 105 C
XC1A  T1A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=2  mult=2
XS1A  PA   CODE1 T1A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1A  T1A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2A  T2A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=4  mult=4
XS2A  PA   CODE2 T2A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2A  T2A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3A  T3A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=8  mult=8
XS3A  PA   CODE3 T3A VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XG3A  T3A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4A  T4A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16 mult=16
XS4A  PA   CODE4 T4A VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG4A  T4A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5A  T5A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=32 mult=32
XS5A  PA   CODE5 T5A VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XG5A  T5A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6A  T6A  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=64 mult=64
XS6A  PA   CODE6 T6A VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XG6A  T6A  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half unit, out while the search runs
XCHA  THA  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XSHA  PA   HALF THA  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGHA  THA  GNDA VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bank B
* ----------------------------------------------------------------------------
XSB   A    PHIB PB   VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XGB   PB   GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XFB   PB   VSS  sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 m=16 mult=16

XC0B1 T0B1 VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XS0B1 PB   CODE0 T0B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0B1 T0B1 GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0B2 T0B2 VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XS0B2 PB   CODE0 T0B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0B2 T0B2 GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XC1B  T1B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=2  mult=2
XS1B  PB   CODE1 T1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1B  T1B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2B  T2B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=4  mult=4
XS2B  PB   CODE2 T2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2B  T2B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3B  T3B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=8  mult=8
XS3B  PB   CODE3 T3B VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XG3B  T3B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4B  T4B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=16 mult=16
XS4B  PB   CODE4 T4B VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG4B  T4B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5B  T5B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=32 mult=32
XS5B  PB   CODE5 T5B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XG5B  T5B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6B  T6B  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=64 mult=64
XS6B  PB   CODE6 T6B VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XG6B  T6B  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCHB  THB  VSS  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XSHB  PB   HALF THB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGHB  THB  GNDB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends etamir_scres
