* Etamir start: outputs after a supply ramp with PD_N high

* AVDD and DVDD rise together over 10 us, PD_N follows DVDD
.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=0 tramp=10u
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS DVDD 0
VST STBS 0 0

.control
save i(VO0) i(VO1) i(VO2) i(VO3)
* 1 ns steps, which move the output by a few percent inside the row's
* 7.5 to 12.5 uA
option klu
tran 1n 30u 0 1n
foreach out 0 1 2 3
  meas tran iavg avg i(VO$out) from=28u to=30u
  let iout_ua = 1e6 * iavg
  echo "iout_ua = $&iout_ua"
end
.endc
.end
