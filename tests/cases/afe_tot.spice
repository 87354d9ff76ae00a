* Stand-in for afe: the ideal charge amplifier whose feedback drains Cf at a constant 50 nA while the output
* is above vbl, and an ideal comparator that sees csa_out through a 3 ns delay line. A charge Q then holds
* csa_out above the level of a charge q for (Q - q) / 50 nA after the pulse, and hit follows each crossing
* 3 ns late (tests/test_benches.py has the hand values).
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in csa_out 10f
Bdischarge csa_out in i = 50n * tanh((v(csa_out) - v(vbl)) / 1m)
Eamp csa_out vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - 0.6)))'
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Tdelay csa_out vss late vss z0=50 td=3n
Rlate late vss 50
Bhit hit vss v = v(vdd_disc) * 0.5 * (1 + tanh((v(late) - v(vth)) / 1m))
.ends
