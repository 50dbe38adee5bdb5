* Etamir start: outputs after a supply ramp with PD_N high

* AVDD and DVDD rise together over 10 us, PD_N follows DVDD, and the run
* ends once every output has settled
.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=0 tramp=10u
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS DVDD 0
VST STBS 0 0
VELAPSED ELAPSED 0 pwl(0 0 1m 1k)

.control
save i(VO0) i(VO1) i(VO2) i(VO3) v(ELAPSED)
* 0.25 ns steps, as every clocked run of the core held to 1%. At 1 ns the
* outputs wandered between 7.4 and 10.6 uA after the ramp at slow_cold.
option klu

* The run stops at whole microseconds from 16 us, 6 us after the ramp, and
* ends at the first where the last two microsecond means of every output
* agree within 0.5%, fine against the row's 7.5 to 12.5 uA. The stops
* watch v(ELAPSED), in us, because a stop on time adds a breakpoint.
let next = 16
let last = 40
let settled = 0
stop when v(ELAPSED) gt $&next
tran 0.25n 40u 0 0.25n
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

* an unsettled run prints no figure, so the bench fails
echo "start_end_us = $&next"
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
