* dac: the trim DAC's transfer over its 16 codes, its DNL and INL in LSB, its monotonicity and its LSB current
* D(code) = I(outp) - I(outn) is the current out of the DAC into each output, at every code of one DC sweep.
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
dc Vcode 0 15 1
* A sweep that is not the codes 0 to 15 divides by zero here: no figure, never 0. Guard the count this way,
* since an index past the end of a vector only warns in ngspice and reads the last point.
let codes = length(v(code))
let whole = 1 / ((codes eq 16) and (vecmax(abs(v(code) - vector(codes))) lt 1m))
let d = i(Voutp) - i(Voutn) + 0 * whole

* steps in LSB, the deviation from the end-point line, and the direction of every step
let lsb = (d[15] - d[0]) / 15
let steps = d[1,15] - d[0,14]
let dnl = steps / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs((d - d[0]) / lsb - vector(16)))
let monotonic = (vecmin(steps) gt 0) or (vecmax(steps) lt 0)
let lsb_na = lsb * 1e9
let dnl_msb_lsb = dnl[7]
print dnl_lsb inl_lsb monotonic lsb_na dnl_msb_lsb
.endc
.end
