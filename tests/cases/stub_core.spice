* ============================================================================
* stub_core.spice    Behavioural core with a known trim answer, for tests
* ============================================================================
* Output 0 rises by lsb (a fraction) per code unit and crosses 10 uA at the
* code target; the half unit adds half a unit. COMP is high while the
* IOUT0 pin is above VREF, or below it when invert is 1.
.subckt etamir_core AVDD DVDD VSS VREF CLK PD_N STROBE HALF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COMP IOUT0 IOUT1 IOUT2 IOUT3
+ target=55.3 lsb=0.003 invert=0
BCODE WORD VSS V = (V(CODE0) + 2 * V(CODE1) + 4 * V(CODE2) + 8 * V(CODE3)
+ + 16 * V(CODE4) + 32 * V(CODE5) + 64 * V(CODE6) + 0.5 * V(HALF)) / V(DVDD)
RWORD WORD VSS 1meg
BI0 VSS IOUT0 I = 10u * (1 + lsb * (V(WORD) - target))
BI1 VSS IOUT1 I = 10u
BI2 VSS IOUT2 I = 10u
BI3 VSS IOUT3 I = 10u
BCOMP COMP VSS V = ((V(IOUT0) > V(VREF)) != invert) ? V(DVDD) : 0
.ends etamir_core
