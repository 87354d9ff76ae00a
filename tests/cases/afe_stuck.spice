* Stand-in for afe: the ideal charge amplifier, and a comparator whose output is stuck high.
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in csa_out 10f
Rf in csa_out 1G
Eamp csa_out vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - 0.6)))'
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Bhit hit vss v = v(vdd_disc)
.ends
