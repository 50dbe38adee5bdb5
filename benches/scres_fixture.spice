* ============================================================================
* scres_fixture.spice    Array pins as the half and bits benches drive them
* ============================================================================
* The including deck sets b0 to b6, hf and the connected bank (bank 0 for
* A, 1 for B) with alterparam.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 hf=0 bank=0

VA    A     0 dc 0.5 ac 1
VPHA  PHIA  0 {(1 - bank) * vdd}
VPHB  PHIB  0 {bank * vdd}
VGNA  GNDA  0 {bank * vdd}
VGNB  GNDB  0 {(1 - bank) * vdd}
VC0   CODE0 0 {b0 * dvdd}
VC1   CODE1 0 {b1 * dvdd}
VC2   CODE2 0 {b2 * dvdd}
VC3   CODE3 0 {b3 * dvdd}
VC4   CODE4 0 {b4 * dvdd}
VC5   CODE5 0 {b5 * dvdd}
VC6   CODE6 0 {b6 * dvdd}
VHF   HALF  0 {hf * dvdd}
XDUT  A 0 PHIA PHIB GNDA GNDB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 HALF
+     etamir_scres
