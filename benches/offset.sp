* Etamir offset: comparator input offset, fed and strobed as in trim

* IOUT0 side: 0.5 V plus the trial difference behind 50 kOhm with 2 pF of
* pin; VREF side: 0.5 V behind 1 kOhm with 10 pF. Each trial starts from
* the operating point, so both filters have settled as they have 25 us
* after a code change, and strobes once.
VAVDD AVDD 0 {vdd}
VEN   EN   0 {vdd}
VIN  INS  0 0.5
RIN  INS  INP 50k
CIN  INP  0   2p
VREF REFS 0 0.5
RREF REFS INN 1k
CREF INN  0   10p
VSTB STBS 0 pulse(0 {vdd} 20n 1n 1n 48n 1 1)
RSTB STBS STB 100
XCMP AVDD 0 INP INN STB OUT EN etamir_comparator
COUT OUT 0 10f

.control
save v(OUT) v(AVDD)
* bisection of the trip point over +/-10 mV, 11 trials to 10 uV
let low = -10e-3
let high = 10e-3
let trial = 0
while trial < 11
  let middle = (low + high) / 2
  let level = 0.5 + middle
  alter VIN dc = $&level
  tran 0.1n 120n 0 0.1n
  meas tran decision find v(OUT) at=110n
  meas tran supply find v(AVDD) at=110n
  if decision > 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
* a trip point at either end means the comparator never switched
let trip = (low + high) / 2
if abs(trip) < 9.9e-3
  let offset_mv = 1e3 * trip
  echo "offset_mv = $&offset_mv"
else
  echo "no trip point inside +/-10 mV"
end
.endc
.end
