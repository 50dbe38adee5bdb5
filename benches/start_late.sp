* Etamir start_late: supply ramp with PD_N high and the clock 15 us late

* AVDD and DVDD rise over 10 us, PD_N follows DVDD, CLK stays low until
* 25 us. With no clock the switched resistor is open, so the outputs must
* sit near zero; once it runs they must come up as after any wake-up.
.param vo=0.5 vo0=0.5 rload0=100 tclk=25u nclk=0 width=24n word=64 half=1 ramp=0 tramp=10u
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS DVDD 0
VST STBS 0 0
VELAPSED ELAPSED 0 pwl(0 0 1m 1k)

.control
save i(VO0) i(VO1) i(VO2) i(VO3) v(ELAPSED)
* 0.25 ns steps, as every clocked run of the core held to 1%. At 1 ns the
* outputs wandered by 15% once the clock ran.
option klu

* The run stops at whole microseconds from 31 us, 6 us after the clock
* starts, and ends at the first where the last two microsecond means of
* every output agree within 0.5%, fine against the row's 7.5 to 12.5 uA
let next = 31
let last = 60
let settled = 0
stop when v(ELAPSED) gt $&next
tran 0.25n 60u 0 0.25n
while settled eq 0
  let settled = 1
  let early_from = (next - 2) * 1e-6
  let late_from = (next - 1) * 1e-6
  let late_to = next * 1e-6
  foreach out 0 1 2 3
    let early = 0
    let late = 0
    meas tran early avg i(VO$out) from=$&early_from to=$&late_from
    meas tran late avg i(VO$out) from=$&late_from to=$&late_to
    let settled = settled and (late ne 0) and (abs(late - early) le 5e-3 * abs(late))
  end
  if settled eq 0
    if next ge last
      break
    end
    delete all
    let next = next + 1
    stop when v(ELAPSED) gt $&next
    resume
  end
end

* an unsettled run prints no settled figure, so the bench fails
echo "start_end_us = $&next"
foreach out 0 1 2 3
  meas tran idle avg i(VO$out) from=20u to=25u
  let iout_noclock_ua = 1e6 * idle
  echo "iout_noclock_ua = $&iout_noclock_ua"
end
if settled eq 1
  foreach out 0 1 2 3
    meas tran iavg avg i(VO$out) from=$&late_from to=$&late_to
    let iout_ua = 1e6 * iavg
    echo "iout_ua = $&iout_ua"
  end
else
  echo "outputs unsettled at $&last us"
end
.endc
.end
