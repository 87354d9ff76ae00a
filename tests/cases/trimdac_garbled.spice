* Stand-in for trimdac with a broken card: the steering source of bit 0 into outn has lost its expression.
.subckt trimdac vdd vss itrim code0 code1 code2 code3 outp outn
Vref vdd itrim 0
Bp0 vdd outp i = i(Vref) / 6 * v(code0) / v(vdd)
Bn0 vdd outn
.ends
