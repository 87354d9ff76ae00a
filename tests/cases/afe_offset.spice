* Stand-in for afe: the ideal charge amplifier with its virtual ground, and so its output, 3 mV above vbl,
* a constant 50 nA that drains Cf after a pulse, and an ideal comparator that trips 2 mV above vth.
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in csa_out 10f
Bdischarge csa_out in i = 50n * tanh((v(csa_out) - v(in)) / 1m)
Eamp csa_out vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - v(vbl) - 3m)))'
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Bhit hit vss v = v(vdd_disc) * 0.5 * (1 + tanh((v(csa_out) - v(vth) - 2m) / 1m))
.ends
