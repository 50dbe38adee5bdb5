* Etamir bits: capacitance of each bit and every step of code on the array

* Each code is measured with bank A connected and bank B grounded, then the
* reverse, as in the half bench, and the mean of the two banks is taken,
* because the output follows that mean. The fixed part is code 0, a bit's
* capacitance is its code alone less code 0, and every step of code is in
* units of the mean LSB over the whole range. The cell residue is the part
* of a cell's parasitic that does not grow with its units, from four unit
* cells (bit 0 twice and bit 1) against the group cell of bit 2.
.include $ROOT/benches/scres_fixture.spice

.control
let cap = vector(128)
let code = 0
while code < 128
  let level = code - 2 * floor(code / 2)
  alterparam b0 = $&level
  let level = floor(code / 2) - 2 * floor(code / 4)
  alterparam b1 = $&level
  let level = floor(code / 4) - 2 * floor(code / 8)
  alterparam b2 = $&level
  let level = floor(code / 8) - 2 * floor(code / 16)
  alterparam b3 = $&level
  let level = floor(code / 16) - 2 * floor(code / 32)
  alterparam b4 = $&level
  let level = floor(code / 32) - 2 * floor(code / 64)
  alterparam b5 = $&level
  let level = floor(code / 64) - 2 * floor(code / 128)
  alterparam b6 = $&level
  let total = 0
  let side = 0
  while side < 2
    alterparam bank = $&side
    reset
    ac lin 1 1meg 1meg
    let value = -1e15 * imag(i(va)) / (2 * pi * 1e6)
    let const.total = const.total + value
    destroy
    setplot const
    let side = side + 1
  end
  let cap[code] = total / 2
  let code = code + 1
end

* fixed part, then bits alone
let fixed_pf = cap[0] / 1000
echo "fixed_pf = $&fixed_pf"
let lsb_ff = (cap[127] - cap[0]) / 127
echo "lsb_ff = $&lsb_ff"
let bit = 0
while bit < 7
  let weight = 2 ^ bit
  let bit_ff = cap[weight] - cap[0]
  echo "bit_ff = $&bit_ff"
  let bit = bit + 1
end
let residue_ff = (2 * (cap[1] - cap[0]) + cap[2] - cap[4]) / 3
echo "residue_ff = $&residue_ff"

* every step of code in mean LSBs
let code = 1
while code < 128
  let step_lsb = (cap[code] - cap[code - 1]) / lsb_ff
  echo "step_lsb = $&step_lsb"
  let code = code + 1
end
.endc
.end
