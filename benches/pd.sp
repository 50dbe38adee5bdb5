* Etamir pd: AVDD current in power-down, clock stopped, outputs at 0.2 V

* the clock runs 40 cycles and stops low as PD_N falls at 2 us
.param vo=0.2 vo0=0.2 rload0=100 tclk=0 nclk=40 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 pwl(0 {dvdd} 2u {dvdd} 2.001u 0)
VST STBS 0 0

.control
save i(VAVDD) i(VDVDD) i(VO0) i(VO1) i(VO2) i(VO3)
* Only the stopped clock's leakage is read, so the 40 cycles before it need
* no fine steps
option klu
tran 1n 14u 0 5n
meas tran iavdd avg i(VAVDD) from=10u to=14u
meas tran idvdd avg i(VDVDD) from=10u to=14u
meas tran iout avg i(VO0) from=10u to=14u
let iavdd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
let iout_ua = 1e6 * iout
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "iout_ua = $&iout_ua"
.endc
.end
