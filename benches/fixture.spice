* ============================================================================
* fixture.spice    Pins of the core as the core decks drive them
* ============================================================================
* The including deck sets vo, vo0, rload0, tclk, nclk, width, word, half,
* ramp and tramp, and drives PDNS and STBS itself. Output 0 has its own load for the
* trim runs. Supplies rise from ramp times their value over tramp.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VAVDD AVDD 0 pwl(0 {ramp * vdd}  {tramp} {vdd})
VDVDD DVDD 0 pwl(0 {ramp * dvdd} {tramp} {dvdd})
VREFS VREFS 0 0.5
RREF  VREFS VREF 1k
CREF  VREF  0    10p

* ----------------------------------------------------------------------------
* Clock, 20 MHz from DVDD through 100 Ohm with 1 ns edges, width high
* ----------------------------------------------------------------------------
VCLK CLKS 0 pulse(0 {dvdd} {tclk} 1n 1n {width} 50n {nclk})
RCLK CLKS CLK 100
CCLK CLK  0   20f

* ----------------------------------------------------------------------------
* Trim code and half unit, static DVDD levels
* ----------------------------------------------------------------------------
VC0 C0   0 {dvdd * (floor(word / 1)  - 2 * floor(word / 2))}
VC1 C1   0 {dvdd * (floor(word / 2)  - 2 * floor(word / 4))}
VC2 C2   0 {dvdd * (floor(word / 4)  - 2 * floor(word / 8))}
VC3 C3   0 {dvdd * (floor(word / 8)  - 2 * floor(word / 16))}
VC4 C4   0 {dvdd * (floor(word / 16) - 2 * floor(word / 32))}
VC5 C5   0 {dvdd * (floor(word / 32) - 2 * floor(word / 64))}
VC6 C6   0 {dvdd * (floor(word / 64) - 2 * floor(word / 128))}
VHF HALF 0 {dvdd * half}

* ----------------------------------------------------------------------------
* Power-down and strobe pins through 100 Ohm
* ----------------------------------------------------------------------------
RPD PDNS PDN 100
RST STBS STB 100

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XDUT AVDD DVDD 0 VREF CLK PDN STB HALF C0 C1 C2 C3 C4 C5 C6 COMP
+    IOUT0 IOUT1 IOUT2 IOUT3 etamir_core

* ----------------------------------------------------------------------------
* Outputs into sources at vo through 100 Ohm
* ----------------------------------------------------------------------------
RO0 IOUT0 O0 {rload0}
RO1 IOUT1 O1 100
RO2 IOUT2 O2 100
RO3 IOUT3 O3 100
VO0 O0 0 {vo0}
VO1 O1 0 {vo}
VO2 O2 0 {vo}
VO3 O3 0 {vo}
