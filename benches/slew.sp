* Etamir slew: error amplifier pulling the gate line down from AVDD

* The OTA drives the real tree with node A held by a source, and INP steps
* from 100 mV above VREF to 0 V, where the switched resistor leaves node A
* after power-down release. A step to 100 mV below VREF does not arm the
* boost. The gate line leaves AVDD as it does at wake-up, boost included.
* Slew is taken between AVDD - 0.1 V and AVDD - 0.9 V, and the delay from
* the step to AVDD - 0.9 V.
VAVDD AVDD 0 {vdd}
VEN   EN   0 {vdd}
VENB  ENB  0 0
VREFS REFS 0 0.5
RREF  REFS VREF 1k
CREF  VREF 0 10p
VINP  INPS 0 pwl(0 0.6 5u 0.6 5.001u 0)
RINP  INPS INP 1k
VNA   NA   0 0.5
XOTA AVDD 0 INP VREF GL EN ENB etamir_ota
XMIR AVDD 0 GL NA O0 O1 O2 O3 EN ENB etamir_mirror
VO0 O0 0 0.5
VO1 O1 0 0.5
VO2 O2 0 0.5
VO3 O3 0 0.5

.control
save v(GL) v(AVDD)
tran 2n 12u 0 2n
meas tran supply find v(AVDD) at=4u
let upper = supply - 0.1
let lower = supply - 0.9
meas tran leaves when v(GL)=$&upper fall=1 from=5u
meas tran arrives when v(GL)=$&lower fall=1 from=5u
let fall_slew_v_per_us = 0.8 / (arrives - leaves) / 1e6
let fall_delay_us = 1e6 * (arrives - 5u)
echo "fall_slew_v_per_us = $&fall_slew_v_per_us"
echo "fall_delay_us = $&fall_delay_us"
.endc
.end
