* Etamir half: half unit against bit 0 on the switched-capacitor array

* Bank A is connected to node A and bank B grounded. Node A sits at VREF
* with a 1 MHz AC source, and its capacitance is taken from the AC current
* at each code and half-unit setting. The switched nets carry no DC path
* here, so the off top plates settle through the switches' leakage.
.include $ROOT/benches/scres_fixture.spice

.control
* one AC point per setting of bit 0, bit 6 and HALF, capacitance in fF
let cap = vector(6)
alterparam b0 = 0
alterparam b6 = 0
alterparam hf = 0
reset
ac lin 1 1meg 1meg
let const.cap[0] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
alterparam b0 = 1
reset
ac lin 1 1meg 1meg
let const.cap[1] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
alterparam b0 = 0
alterparam hf = 1
reset
ac lin 1 1meg 1meg
let const.cap[2] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
alterparam b6 = 1
alterparam hf = 0
reset
ac lin 1 1meg 1meg
let const.cap[3] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
alterparam b0 = 1
reset
ac lin 1 1meg 1meg
let const.cap[4] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
alterparam b0 = 0
alterparam hf = 1
reset
ac lin 1 1meg 1meg
let const.cap[5] = -1e15 * imag(i(va)) / (2 * pi * 1e6)
destroy
setplot const

* half unit as a fraction of bit 0, at code 0 and at code 64
let lsb_ff = cap[1] - cap[0]
let half_lsb = (cap[2] - cap[0]) / lsb_ff
echo "lsb_ff = $&lsb_ff"
echo "half_lsb = $&half_lsb"
let lsb64_ff = cap[4] - cap[3]
let half_lsb = (cap[5] - cap[3]) / lsb64_ff
echo "half_lsb = $&half_lsb"
let cs64_pf = cap[5] / 1000
echo "cs64_pf = $&cs64_pf"
.endc
.end
