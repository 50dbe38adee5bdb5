* Etamir start_late: supply ramp with PD_N high and the clock 15 us late

* AVDD and DVDD rise over 10 us, PD_N follows DVDD, CLK stays low until
* 25 us. With no clock the switched resistor is open, so the outputs must
* sit near zero; once it runs they must come up as after any wake-up.
.param vo=0.5 vo0=0.5 rload0=100 tclk=25u nclk=0 width=24n word=64 half=1 ramp=0 tramp=10u
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS DVDD 0
VST STBS 0 0

.control
save i(VO0) i(VO1) i(VO2) i(VO3)
* 1 ns steps, which move the output by a few percent inside the row's
* 7.5 to 12.5 uA
option klu
tran 1n 52u 0 1n
foreach out 0 1 2 3
  meas tran idle avg i(VO$out) from=20u to=25u
  meas tran iavg avg i(VO$out) from=50u to=52u
  let iout_noclock_ua = 1e6 * idle
  let iout_ua = 1e6 * iavg
  echo "iout_noclock_ua = $&iout_noclock_ua"
  echo "iout_ua = $&iout_ua"
end
.endc
.end
