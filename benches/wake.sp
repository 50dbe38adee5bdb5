* Etamir wake: power-down release to within 1% of final, and ripple

* PD_N rises at 1 us with the clock already running, and final is the mean
* of the last 2 us of the run
.param vo={vout} vo0={vout} rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 pwl(0 0 1u 0 1.001u {dvdd})
VST STBS 0 0
VELAPSED ELAPSED 0 pwl(0 0 1m 1k)

.control
save v(PDN) i(VO0) i(VO1) i(VO2) i(VO3) v(ELAPSED)
* 0.25 ns steps, as every clocked run of the core held to 1%
option klu

* The run stops at whole microseconds from 7 us and ends at the first
* where every output stayed within 0.5% of its mean over the last 2 us
* and those two microsecond means agree within 0.02%. The output has then
* entered its 1% band before the final window opens. The stops watch
* v(ELAPSED), in us, because a stop on time adds a breakpoint.
let next = 7
let last = 24
let settled = 0
stop when v(ELAPSED) gt $&next
tran 0.25n 24u 0 0.25n
while settled eq 0
  let settled = 1
  let window_from = (next - 2) * 1e-6
  let middle_from = (next - 2) * 1e-6
  let middle_to = (next - 1) * 1e-6
  let window_to = next * 1e-6
  foreach out 0 1 2 3
    let final = 0
    let high = 0
    let low = 0
    let early = 0
    let late = 0
    meas tran final avg i(VO$out) from=$&window_from to=$&window_to
    meas tran high max i(VO$out) from=$&window_from to=$&window_to
    meas tran low min i(VO$out) from=$&window_from to=$&window_to
    meas tran early avg i(VO$out) from=$&middle_from to=$&middle_to
    meas tran late avg i(VO$out) from=$&middle_to to=$&window_to
    let inside = (abs(high - final) le 5e-3 * abs(final)) and (abs(final - low) le 5e-3 * abs(final))
    let steady = abs(late - early) le 2e-4 * abs(late)
    let settled = settled and inside and steady and (final ne 0)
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

* No waveform file from an unsettled run, so the post fails. The samples
* are written as stepped, since linearize would pad to the 24 us stop time.
echo "wake_end_us = $&next"
echo "wake_settled = $&settled"
if settled eq 1
  let pd_n = v(PDN)
  let iout0 = i(VO0)
  let iout1 = i(VO1)
  let iout2 = i(VO2)
  let iout3 = i(VO3)
  set wr_singlescale
  set wr_vecnames
  wrdata wake.txt pd_n iout0 iout1 iout2 iout3
end
.endc
.end
