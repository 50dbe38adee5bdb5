* ============================================================================
* etamir_core.spice    Etamir analog core, blocks joined
* ============================================================================

.subckt etamir_core AVDD DVDD VSS VREF CLK PD_N STROBE HALF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COMP IOUT0 IOUT1 IOUT2 IOUT3

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
XLCK DVDD AVDD VSS CLK    CLKA    etamir_levelup
XLPD DVDD AVDD VSS PD_N   PDNA    etamir_levelup
XLST DVDD AVDD VSS STROBE STROBEA etamir_levelup
XLCM AVDD DVDD VSS COMPA  COMP    etamir_leveldown

* ----------------------------------------------------------------------------
* Clock and switched resistor
* ----------------------------------------------------------------------------
XCG AVDD VSS CLKA PDNA PHIA PHIB GNDA GNDB EN ENB etamir_clkgen
XSC A VSS PHIA PHIB GNDA GNDB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 HALF
+   etamir_scres

* ----------------------------------------------------------------------------
* Current loop
* ----------------------------------------------------------------------------
XOTA AVDD VSS A VREF GL EN ENB etamir_ota
XMIR AVDD VSS GL A IOUT0 IOUT1 IOUT2 IOUT3 EN ENB etamir_mirror

* CB, four 2.5 pF plates with grounded bottom plates. With Cs of 1.84 pF
* the node pole f ln(1 + Cs/CB) / 2 pi lies near 540 kHz.
XCB A VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4

* ----------------------------------------------------------------------------
* Trim comparator
* ----------------------------------------------------------------------------
XCMP AVDD VSS IOUT0 VREF STROBEA COMPA EN etamir_comparator

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routes between blocks, 0.2 fF/um on metal 2 and 3
CWA   A     VSS 40f
CWGL  GL    VSS 60f
CWREF VREF  VSS 30f
CWO0  IOUT0 VSS 30f
CWO1  IOUT1 VSS 20f
CWO2  IOUT2 VSS 20f
CWO3  IOUT3 VSS 20f
CWCK  CLKA  VSS 10f
CWPD  PDNA  VSS 10f
CWST  STROBEA VSS 10f
CWCM  COMPA VSS 10f
.ends etamir_core
