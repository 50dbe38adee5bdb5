* Etamir half: half unit against bit 0 on the switched-capacitor array

* Node A sits at VREF with a 1 MHz AC source, and its capacitance is taken
* from the AC current with bank A connected and bank B grounded, then the
* reverse. The output follows the mean of the two banks, and the half unit
* is in bank A only, so every figure is taken on that mean. The switched
* nets carry no DC path here, so the off top plates settle through the
* switches' leakage.
.include $ROOT/benches/scres_fixture.spice

.control
* settings of bit 0, bit 6 and HALF, capacitance of each bank in fF
compose bit0set values 0 1 0 0 1 0
compose bit6set values 0 0 0 1 1 1
compose halfset values 0 0 1 0 0 1
let capa = vector(6)
let capb = vector(6)
let setting = 0
while setting < 6
  let level = bit0set[setting]
  alterparam b0 = $&level
  let level = bit6set[setting]
  alterparam b6 = $&level
  let level = halfset[setting]
  alterparam hf = $&level
  let side = 0
  while side < 2
    alterparam bank = $&side
    reset
    ac lin 1 1meg 1meg
    let value = -1e15 * imag(i(va)) / (2 * pi * 1e6)
    if side = 0
      let const.capa[const.setting] = value
    else
      let const.capb[const.setting] = value
    end
    destroy
    setplot const
    let side = side + 1
  end
  let setting = setting + 1
end
let cap = (capa + capb) / 2

* half unit as a fraction of bit 0 on the mean, at code 0 and at code 64
let lsb_ff = cap[1] - cap[0]
let half_lsb = (cap[2] - cap[0]) / lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "half_lsb = $&half_lsb"
let lsb64_ff = cap[4] - cap[3]
let half_lsb = (cap[5] - cap[3]) / lsb64_ff
echo "half_lsb = $&half_lsb"
let cs64_pf = cap[5] / 1000
echo "cs64_pf = $&cs64_pf"

* banks against each other at code 64 with the half unit out
let split_pct = 100 * (capa[3] - capb[3]) / cap[3]
echo "bank_split_pct = $&split_pct"
.endc
.end
