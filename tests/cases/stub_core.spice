* ============================================================================
* stub_core.spice    Ideal core with a set trim code, for tests
* ============================================================================
* IOUT0 carries 10 uA at code target with the half unit out and moves by
* step of it per code, both set by the including deck. COMP samples IOUT0 against VREF while STROBE is
* high and holds the decision after it. Outputs 1 to 3 carry 10.1, 10.2
* and 10.3 uA.
.subckt etamir_core AVDD DVDD VSS VREF CLK PD_N STROBE HALF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 COMP IOUT0 IOUT1 IOUT2 IOUT3
BCODE CODE VSS V = (V(CODE0) > 0.5 * V(DVDD) ? 1 : 0) + (V(CODE1) > 0.5 * V(DVDD) ? 2 : 0)
+ + (V(CODE2) > 0.5 * V(DVDD) ? 4 : 0) + (V(CODE3) > 0.5 * V(DVDD) ? 8 : 0)
+ + (V(CODE4) > 0.5 * V(DVDD) ? 16 : 0) + (V(CODE5) > 0.5 * V(DVDD) ? 32 : 0)
+ + (V(CODE6) > 0.5 * V(DVDD) ? 64 : 0) + (V(HALF) > 0.5 * V(DVDD) ? 0.5 : 0)
BI0 AVDD IOUT0 I = 10u * (1 + step * (V(CODE) - target))
BI1 AVDD IOUT1 I = 10.1u
BI2 AVDD IOUT2 I = 10.2u
BI3 AVDD IOUT3 I = 10.3u

* ----------------------------------------------------------------------------
* Comparator, sampled on STROBE
* ----------------------------------------------------------------------------
BDEC DEC VSS V = V(IOUT0) > V(VREF) ? V(DVDD) : 0
SSAM DEC HOLD STROBE VSS sample
.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e12
CHOLD HOLD VSS 1p
BCOMP COMP VSS V = V(HOLD) > 0.5 * V(DVDD) ? V(DVDD) : 0
.ends etamir_core
