* Etamir duty: output shift with the CLK duty cycle at a held code

* phi1 follows the CLK high time and the loop holds node A's average, so
* the output moves with duty. The reference is 50% (25 ns high at half
* swing); 45%, 55% and 1 ns less high time follow.
.param vo=0.5 vo0=0.5 rload0=100 tclk=0 nclk=0 width=24n word=64 half=1 ramp=1 tramp=1n
.include $ROOT/cells/etamir_core.spice
.include $ROOT/benches/fixture.spice

VPD PDNS 0 {dvdd}
VST STBS 0 0

.control
save i(VO0)
tran 1n 15u 0 1n
meas tran reference avg i(VO0) from=13u to=15u
* a control variable, since vectors stay with the run that made them
set reference = "$&reference"
foreach width 21.5n 26.5n
  alterparam width = $width
  reset
  tran 1n 15u 0 1n
  meas tran shifted avg i(VO0) from=13u to=15u
  let shift_pct = 100 * (shifted - $reference) / $reference
  echo "shift_pct = $&shift_pct"
end
alterparam width = 23n
reset
tran 1n 15u 0 1n
meas tran shifted avg i(VO0) from=13u to=15u
let shift_1ns_pct = 100 * (shifted - $reference) / $reference
echo "shift_1ns_pct = $&shift_1ns_pct"
.endc
.end
