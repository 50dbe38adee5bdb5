* Etamir match: two outputs of the mirror tree against a bench reference

* The core's OTA holds node A at VREF across a bench precision resistor of
* 25 kOhm, so the tree mirrors a known 20 uA. An ideal current sink there
* let the operating point settle with node A at -10 MV and the tree off.
VAVDD AVDD 0 {vdd}
VEN   EN   0 {vdd}
VENB  ENB  0 0
VREFS REFS 0 0.5
RREF  REFS VREF 1k
CREF  VREF 0 10p
RREFA A    0 25k
XOTA AVDD 0 A VREF GL EN ENB etamir_ota
XMIR AVDD 0 GL A IOUT0 IOUT1 IOUT2 IOUT3 EN ENB etamir_mirror
RO0 IOUT0 O0 100
RO1 IOUT1 O1 100
RO2 IOUT2 O2 100
RO3 IOUT3 O3 100
VO0 O0 0 0.5
VO1 O1 0 0.5
VO2 O2 0 0.5
VO3 O3 0 0.5

.control
op
let out_delta_pct = 200 * (i(VO1) - i(VO2)) / (i(VO1) + i(VO2))
echo "out_delta_pct = $&out_delta_pct"
let iout1_ua = 1e6 * i(VO1)
echo "iout1_ua = $&iout1_ua"
.endc
.end
