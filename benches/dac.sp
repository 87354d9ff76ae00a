* dac: the trim DAC's transfer over its 16 codes, its DNL and INL in LSB, its monotonicity and its LSB current
* D(code) = I(outp) - I(outn) is the current out of the DAC into each output, at the operating point of each code.
* The LSB comes from the end points, (D(15) - D(0)) / 15, and dnl_msb_lsb is the signed DNL of the 7 to 8 step.
* The runner (signoff, or the tests through whittle/spice.py) supplies models, corner, temperature, seed, {vdd}
* and the cell.
.param itrim_a = 100n  $ reference current drawn from the itrim port (specs/pixel_afe.toml, operating.itrim_ua)
.param vload_v = 0.6   $ the disc's load nodes, where outp and outn sit

Vdd vdd 0 {vdd}
Vss vss 0 0
Itrim itrim 0 {itrim_a}
Voutp outp 0 {vload_v}
Voutn outn 0 {vload_v}
* the code as a voltage, and its four bits at 0 or vdd
Vcode code 0 0
Bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bcode1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bcode2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bcode3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Xdut vdd vss itrim code0 code1 code2 code3 outp outn trimdac

.control
* One operating point a code. A DC sweep starts each code from a prediction off the last two, which on the
* extracted cell fails at half the samples and falls back to gmin stepping, at 1.5 times the run's time.
let d = vector(16) * 0
let codes = vector(16) - 1
let c = 0
while c < 16
  alter Vcode dc = $&c
  op
  let d[c] = i(Voutp) - i(Voutn)
  let codes[c] = v(code)
  let c = c + 1
end
setplot const

* An operating point that fails leaves the last one's code in place, and a code that was not run keeps
* one less: either divides by zero here, so no figure reads 0
let whole = 1 / (vecmax(abs(codes - vector(16))) lt 1m)
let transfer = d + 0 * whole

* steps in LSB, the deviation from the end-point line, and the direction of every step
let lsb = (transfer[15] - transfer[0]) / 15
let steps = transfer[1,15] - transfer[0,14]
let dnl = steps / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs((transfer - transfer[0]) / lsb - vector(16)))
let monotonic = (vecmin(steps) gt 0) or (vecmax(steps) lt 0)
let lsb_na = lsb * 1e9
let dnl_msb_lsb = dnl[7]
print dnl_lsb inl_lsb monotonic lsb_na dnl_msb_lsb
.endc
.end
