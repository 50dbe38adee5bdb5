* Etamir main: every output at code 64 into 0.5 V

.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 {dvdd}
VST STBS 0 0

.control
tran 1n 12u 0 1n
foreach out 0 1 2 3
  meas tran iavg avg i(VO$out) from=10u to=12u
  let iout_ua = 1e6 * iavg
  echo "iout_ua = $&iout_ua"
end
.endc
.end
