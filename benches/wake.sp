* Etamir wake: power-down release to within 1% of final, and ripple

* PD_N rises at 1 us with the clock already running; final is the mean of
* the last 4 us. The slowest wake-up, about 11 us at slow_cold, ends 4 us
* before that window opens, so the run is 20 us
.param vo={vout} vo0={vout} rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 pwl(0 0 1u 0 1.001u {dvdd})
VST STBS 0 0

.control
save v(PDN) i(VO0) i(VO1) i(VO2) i(VO3)
* 0.25 ns steps, as every clocked run of the core held to 1%
option klu
tran 0.25n 20u 0 0.25n
linearize v(PDN) i(VO0) i(VO1) i(VO2) i(VO3)
let pd_n = v(PDN)
let iout0 = i(VO0)
let iout1 = i(VO1)
let iout2 = i(VO2)
let iout3 = i(VO3)
set wr_singlescale
set wr_vecnames
wrdata wake.txt pd_n iout0 iout1 iout2 iout3
.endc
.end
