* Etamir bits: capacitance of each bit and the carry steps of the array

* Bank A is connected to node A and bank B grounded, as in the half bench.
* Each bit's capacitance is the AC capacitance at node A with that bit
* alone on, less code 0. A carry step is code 2^k against 2^k - 1, in
* units of the mean LSB over the whole range.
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
  reset
  ac lin 1 1meg 1meg
  let value = -1e15 * imag(i(va)) / (2 * pi * 1e6)
  let const.cap[const.code] = value
  destroy
  setplot const
  let code = code + 1
end

* bits alone, then carry steps in mean LSBs
let lsb_ff = (cap[127] - cap[0]) / 127
echo "lsb_ff = $&lsb_ff"
let bit = 0
while bit < 7
  let weight = 2 ^ bit
  let bit_ff = cap[weight] - cap[0]
  echo "bit_ff = $&bit_ff"
  let step_lsb = (cap[weight] - cap[weight - 1]) / lsb_ff
  echo "carry_step_lsb = $&step_lsb"
  let bit = bit + 1
end
.endc
.end
