* Stand-in for afe in the jitter bench tests: every noise in it comes from two resistors, so .noise and the
* bench's hand values follow from 4kTR. The CSA is an ideal charge amplifier whose 5 MOhm beside Cf = 10 fF
* returns the output in 50 ns, seen through a 40 ns pole. The comparator sees vth through 1 MOhm into
* 13.86 fF and steers 1 uA by the sign of csa_out against it, within 2 mV, into 40 fF beside 1 MOhm. That
* node swings from 0.9 - 1 V to 0.9 + 1 V and crosses 0.9 V 40 ns x ln 2 = 27.73 ns after csa_out crosses
* vth. The resistor's noise over the bench's band for that delay, 1/(2 x 27.73 ns), equals what its
* 13.86 ns keeps, 1/(4 x 13.86 ns).
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in core 10f
Rf in core 5meg
Eamp core vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - 0.6)))'
Rpole core pole 40
Cpole pole vss 1n
Ebuffer csa_out vss pole vss 1
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Rdisc vth inner 1meg
Cdisc inner vss 13.86f
Vmid mid vss 0.9
Bsteer vss steered i = 1u * tanh((v(csa_out) - v(inner)) / 2m)
Csteer steered vss 40f
Rsteer steered mid 1meg
Bhit hit vss v = v(vdd_disc) * 0.5 * (1 + tanh((v(steered) - v(mid)) / 0.1))
.ends
