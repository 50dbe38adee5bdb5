* ============================================================================
* etamir_mirror.spice    Cascoded PMOS mirror tree with power-down
* ============================================================================

.subckt etamir_mirror AVDD VSS GL NA IOUT0 IOUT1 IOUT2 IOUT3 EN ENB

* ----------------------------------------------------------------------------
* Mirror units
* ----------------------------------------------------------------------------

* 75/11.5 unit: 862 um^2 gives a pair sigma near 0.25% at gm/I 8.7, and W/L
* 6.5 keeps V_DSsat below 0.22 V at ff 105 C. The gate line carries 6.25
* units, which holds it under 29 pF.

* reference, two units
XMR0  SR0   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMR1  SR1   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58

* outputs
XMO0  SO0   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO1  SO1   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO2  SO2   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO3  SO3   GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=75    l=11.5 ad=21.75 as=21.75 pd=150.58 ps=150.58

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

* LVT 20/2 in two fingers around a shared drain: V_DSsat 0.15 to 0.23 V, and
* L = 2 um keeps the 0.2 to 1.0 V swing under 0.1%. A cascode's drain
* capacitance to AVDD and VC carries AVDD ripple straight into its output
* (0.3 uA p-p per 100 mV at 20 MHz for a 40 um single finger), so the
* width is halved and the drain shared.
XCR0  NA    VC  SR0  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCR1  NA    VC  SR1  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCO0  IOUT0 VC  SO0  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCO1  IOUT1 VC  SO1  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCO2  IOUT2 VC  SO2  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XCO3  IOUT3 VC  SO3  AVDD sky130_fd_pr__pfet_01v8_lvt w=20    l=2    nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* Quarter-width unit copy (2.5 uA) to spare the gate line. It is left
* uncascoded so that it conducts whenever GL is low, which gives the bias
* line no zero-current state and needs no start-up circuit.
XMB   DB    GL  AVDD AVDD sky130_fd_pr__pfet_01v8     w=18.75 l=11.5 ad=5.44  as=5.44  pd=38.08  ps=38.08

* NMOS mirror 1:1, W/L 2 keeps the copy's V_SD above 0.9 V at 1.62 V
XNB   DB    DB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XNS   VC    DB  NE   VSS  sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* enable in series with the sink, small drop at 2.5 uA
XNE   NE    EN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* Weak LVT diode, W/L 0.3 at 2.5 uA. Its V_SG exceeds the cascode's by
* enough to hold the unit drains 0.08 V or more above V_DSsat at slow_cold
* and the cascodes in saturation at 1.0 V out, ff, 1.98 V.
XCB   VC    VC  AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.5   l=5    ad=0.435 as=0.435 pd=3.58   ps=3.58

* VC bypass to AVDD, 2 pF. The cascode gates then follow AVDD at 20 MHz
* instead of being held by the drain capacitance of six cascodes.
XCVC  VC    AVDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* gate line pull-up, 4/0.5 lifts 29 pF within 0.3 us
XPG   GL    EN  AVDD AVDD sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* cascode gate pull-up, light load
XPC   VC    EN  AVDD AVDD sky130_fd_pr__pfet_01v8     w=1     l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

* bias mirror gate pull-down, light load
XND   DB    ENB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends etamir_mirror
