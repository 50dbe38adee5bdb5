* ============================================================================
* etamir_scres.spice    Trimmed switched-capacitor resistor
* ============================================================================

.subckt etamir_scres A VSS DVDD PHI1 PHI2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 HALF

* ----------------------------------------------------------------------------
* Phase switches
* ----------------------------------------------------------------------------
* 4/0.15 gives about 300 Ohm at 1.62 V, so R_on Cs stays under 1 ns
XMP1 A    PHI1 S   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 S    PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Fixed part
* ----------------------------------------------------------------------------
* 16 plates of 100 fF, large so the cap corners move them only 11.5 to 14%
XCF S VSS sky130_fd_pr__cap_mim_m3_1 w=6.921 l=6.921 m=16 mult=16

* ----------------------------------------------------------------------------
* Trim array
* ----------------------------------------------------------------------------
* Unit 1.618 um square is 6.25 fF. Each bit: series switch to S, grounding
* switch on its top plate, both minimum length. Series switches widen with
* the bit so R_on C stays near 0.2 ns. The bit side carries two drains, about
* 0.5 fF, under 10% of the LSB.
XC0 T0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=1  mult=1
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=2  mult=2
XC2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=4  mult=4
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=8  mult=8
XC4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=16 mult=16
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=32 mult=32
XC6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.618 l=1.618 m=64 mult=64

XMS0  S   CODE0   T0  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0  T0  CODE0B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1  S   CODE1   T1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1  T1  CODE1B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2  S   CODE2   T2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2  T2  CODE2B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3  S   CODE3   T3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3  T3  CODE3B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4  S   CODE4   T4  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4  T4  CODE4B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5  S   CODE5   T5  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMG5  T5  CODE5B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6  S   CODE6   T6  VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMG6  T6  CODE6B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Half unit, 1.1 um square is 3.125 fF, out while the search runs
XCH TH VSS sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=1 mult=1
XMSH  S   HALF    TH  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGH  TH  HALFB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bit drivers
* ----------------------------------------------------------------------------
* DVDD inverters make each grounding-switch gate. The code lines only reach
* NMOS gates at 0.5 V or below, so no level shifter is needed. PMOS length
* is 0.35 um because at 0.15 um the device leaks about 0.1 uA/um at ff, 105 C.
XNI0  CODE0B  CODE0  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI0  CODE0B  CODE0  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI1  CODE1B  CODE1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1  CODE1B  CODE1  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI2  CODE2B  CODE2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2  CODE2B  CODE2  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI3  CODE3B  CODE3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI3  CODE3B  CODE3  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI4  CODE4B  CODE4  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI4  CODE4B  CODE4  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI5  CODE5B  CODE5  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI5  CODE5B  CODE5  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNI6  CODE6B  CODE6  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI6  CODE6B  CODE6  DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNIH  HALFB   HALF   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPIH  HALFB   HALF   DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Top-plate routes on metal 4, about 2% of each bit plus 0.2 fF of stub
CWS  S  VSS 30f
CW0  T0 VSS 0.33f
CW1  T1 VSS 0.45f
CW2  T2 VSS 0.70f
CW3  T3 VSS 1.2f
CW4  T4 VSS 2.2f
CW5  T5 VSS 4.2f
CW6  T6 VSS 8.2f
CWH  TH VSS 0.26f
.ends etamir_scres
