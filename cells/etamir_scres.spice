* ============================================================================
* etamir_scres.spice    Two-bank trimmed switched-capacitor resistor
* ============================================================================

.subckt etamir_scres A VSS PHIA PHIB GNDA GNDB CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 CODE6 HALF

* Each bank joins node A for one whole CLK period while the other is
* grounded. Both banks take the same code. Every cell has its own series
* switch from the plate node and its own grounding switch, so its top
* plate is grounded in each of its bank's grounding phases, and its
* parasitics count with its units. Bits 0 and 1 are one and two unit
* cells. Bits 2 to 6 are built from group cells of four units whose
* switches are four times wider. The half unit is one unit cell in bank A
* only, and bank B carries an idle dummy cell in its place with its series
* gate on VSS, so both plate nodes carry the same fixed parasitic and the
* mean of the banks moves by exactly half a cell.

* ----------------------------------------------------------------------------
* Bank A
* ----------------------------------------------------------------------------
* series switch: 16/0.15 is 152 Ohm at ss, 105 C, 1.62 V, R_on Cs 0.28 ns
XSA     A     PHIA  PA   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* grounding switch: R_on Cs near 1.5 ns, 30 time constants in each half
XGA     PA    GNDA  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed part, 16 plates, centring the trim range on the drawn array
XFA     PA    VSS    sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09 m=16 mult=16

* bit 0, one unit cell; the narrowest switch pair still gives R_on C far
* below 0.3 ns
XC0A1   T0A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS0A1   PA    CODE0  T0A1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0A1   T0A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, two unit cells
XC1A1   T1A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS1A1   PA    CODE1  T1A1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1A1   T1A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1A2   T1A2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS1A2   PA    CODE1  T1A2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1A2   T1A2  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, one group cell; switches four times the unit's, so that the
* group's junctions count as those of four unit cells
XC2A1   T2A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS2A1   PA    CODE2  T2A1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG2A1   T2A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3, two group cells
XC3A1   T3A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS3A1   PA    CODE3  T3A1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3A1   T3A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3A2   T3A2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS3A2   PA    CODE3  T3A2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3A2   T3A2  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 4, four group cells
XC4A1   T4A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4A1   PA    CODE4  T4A1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4A1   T4A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4A2   T4A2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4A2   PA    CODE4  T4A2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4A2   T4A2  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4A3   T4A3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4A3   PA    CODE4  T4A3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4A3   T4A3  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4A4   T4A4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4A4   PA    CODE4  T4A4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4A4   T4A4  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 5, eight group cells
XC5A1   T5A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A1   PA    CODE5  T5A1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A1   T5A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A2   T5A2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A2   PA    CODE5  T5A2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A2   T5A2  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A3   T5A3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A3   PA    CODE5  T5A3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A3   T5A3  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A4   T5A4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A4   PA    CODE5  T5A4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A4   T5A4  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A5   T5A5  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A5   PA    CODE5  T5A5  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A5   T5A5  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A6   T5A6  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A6   PA    CODE5  T5A6  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A6   T5A6  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A7   T5A7  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A7   PA    CODE5  T5A7  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A7   T5A7  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5A8   T5A8  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5A8   PA    CODE5  T5A8  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5A8   T5A8  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 6, sixteen group cells
XC6A1   T6A1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A1   PA    CODE6  T6A1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A1   T6A1  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A2   T6A2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A2   PA    CODE6  T6A2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A2   T6A2  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A3   T6A3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A3   PA    CODE6  T6A3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A3   T6A3  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A4   T6A4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A4   PA    CODE6  T6A4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A4   T6A4  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A5   T6A5  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A5   PA    CODE6  T6A5  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A5   T6A5  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A6   T6A6  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A6   PA    CODE6  T6A6  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A6   T6A6  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A7   T6A7  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A7   PA    CODE6  T6A7  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A7   T6A7  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A8   T6A8  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A8   PA    CODE6  T6A8  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A8   T6A8  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A9   T6A9  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A9   PA    CODE6  T6A9  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A9   T6A9  GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A10  T6A10 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A10  PA    CODE6  T6A10 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A10  T6A10 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A11  T6A11 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A11  PA    CODE6  T6A11 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A11  T6A11 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A12  T6A12 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A12  PA    CODE6  T6A12 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A12  T6A12 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A13  T6A13 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A13  PA    CODE6  T6A13 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A13  T6A13 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A14  T6A14 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A14  PA    CODE6  T6A14 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A14  T6A14 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A15  T6A15 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A15  PA    CODE6  T6A15 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A15  T6A15 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6A16  T6A16 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6A16  PA    CODE6  T6A16 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6A16  T6A16 GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* half unit, out while the search runs
XCHA    THA   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XSHA    PA    HALF   THA   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGHA    THA   GNDA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bank B
* ----------------------------------------------------------------------------
XSB     A     PHIB  PB   VSS  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XGB     PB    GNDB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XFB     PB    VSS    sky130_fd_pr__cap_mim_m3_1 w=6.09 l=6.09 m=16 mult=16

XC0B1   T0B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS0B1   PB    CODE0  T0B1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG0B1   T0B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XC1B1   T1B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS1B1   PB    CODE1  T1B1  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1B1   T1B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1B2   T1B2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XS1B2   PB    CODE1  T1B2  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1B2   T1B2  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XC2B1   T2B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS2B1   PB    CODE2  T2B1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG2B1   T2B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XC3B1   T3B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS3B1   PB    CODE3  T3B1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3B1   T3B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3B2   T3B2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS3B2   PB    CODE3  T3B2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3B2   T3B2  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XC4B1   T4B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4B1   PB    CODE4  T4B1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4B1   T4B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4B2   T4B2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4B2   PB    CODE4  T4B2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4B2   T4B2  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4B3   T4B3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4B3   PB    CODE4  T4B3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4B3   T4B3  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4B4   T4B4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS4B4   PB    CODE4  T4B4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG4B4   T4B4  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XC5B1   T5B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B1   PB    CODE5  T5B1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B1   T5B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B2   T5B2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B2   PB    CODE5  T5B2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B2   T5B2  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B3   T5B3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B3   PB    CODE5  T5B3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B3   T5B3  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B4   T5B4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B4   PB    CODE5  T5B4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B4   T5B4  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B5   T5B5  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B5   PB    CODE5  T5B5  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B5   T5B5  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B6   T5B6  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B6   PB    CODE5  T5B6  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B6   T5B6  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B7   T5B7  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B7   PB    CODE5  T5B7  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B7   T5B7  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5B8   T5B8  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS5B8   PB    CODE5  T5B8  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG5B8   T5B8  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XC6B1   T6B1  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B1   PB    CODE6  T6B1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B1   T6B1  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B2   T6B2  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B2   PB    CODE6  T6B2  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B2   T6B2  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B3   T6B3  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B3   PB    CODE6  T6B3  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B3   T6B3  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B4   T6B4  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B4   PB    CODE6  T6B4  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B4   T6B4  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B5   T6B5  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B5   PB    CODE6  T6B5  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B5   T6B5  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B6   T6B6  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B6   PB    CODE6  T6B6  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B6   T6B6  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B7   T6B7  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B7   PB    CODE6  T6B7  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B7   T6B7  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B8   T6B8  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B8   PB    CODE6  T6B8  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B8   T6B8  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B9   T6B9  VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B9   PB    CODE6  T6B9  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B9   T6B9  GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B10  T6B10 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B10  PB    CODE6  T6B10 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B10  T6B10 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B11  T6B11 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B11  PB    CODE6  T6B11 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B11  T6B11 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B12  T6B12 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B12  PB    CODE6  T6B12 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B12  T6B12 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B13  T6B13 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B13  PB    CODE6  T6B13 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B13  T6B13 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B14  T6B14 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B14  PB    CODE6  T6B14 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B14  T6B14 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B15  T6B15 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B15  PB    CODE6  T6B15 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B15  T6B15 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6B16  T6B16 VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
XS6B16  PB    CODE6  T6B16 VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG6B16  T6B16 GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* idle dummy in place of the half unit
XCHB    THB   VSS    sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
XSHB    PB    VSS    THB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGHB    THB   GNDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends etamir_scres
