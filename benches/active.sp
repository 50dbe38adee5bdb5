* Etamir active: AVDD current of the settled core, outputs loaded

.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 {dvdd}
VST STBS 0 0

.control
save i(VAVDD) i(VDVDD)
tran 1n 20u 0 1n
meas tran iavdd avg i(VAVDD) from=18u to=20u
meas tran idvdd avg i(VDVDD) from=18u to=20u
let iavdd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
