* Stand-in for trimdac in the dac bench tests: ideal current steering whose figures follow from a hand calculation.
* The bench's itrim current passes through Vref, and the unit Iu is a sixth of it, 16.67 nA. Bit k steers wk
* units, the share v(codek)/v(vdd) to outp and the rest to outn, so a bit away from 0 or vdd moves the outputs.
* Ba and Bb add extra_a and extra_b units to outp at every code from from_a and from_b on: each is an error on
* one step alone.
.subckt trimdac vdd vss itrim code0 code1 code2 code3 outp outn
.param w0 = 1 w1 = 2 w2 = 4 w3 = 8
.param extra_a = 0 from_a = 16 extra_b = 0 from_b = 16
Vref vdd itrim 0
Bcount count vss v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / v(vdd)
Bp0 vdd outp i = {w0} * i(Vref) / 6 * v(code0) / v(vdd)
Bn0 vdd outn i = {w0} * i(Vref) / 6 * (1 - v(code0) / v(vdd))
Bp1 vdd outp i = {w1} * i(Vref) / 6 * v(code1) / v(vdd)
Bn1 vdd outn i = {w1} * i(Vref) / 6 * (1 - v(code1) / v(vdd))
Bp2 vdd outp i = {w2} * i(Vref) / 6 * v(code2) / v(vdd)
Bn2 vdd outn i = {w2} * i(Vref) / 6 * (1 - v(code2) / v(vdd))
Bp3 vdd outp i = {w3} * i(Vref) / 6 * v(code3) / v(vdd)
Bn3 vdd outn i = {w3} * i(Vref) / 6 * (1 - v(code3) / v(vdd))
Ba vdd outp i = {extra_a} * i(Vref) / 6 * (v(count) > {from_a} - 0.5)
Bb vdd outp i = {extra_b} * i(Vref) / 6 * (v(count) > {from_b} - 0.5)
.ends
