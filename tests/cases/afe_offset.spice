* Stand-in for afe: the ideal charge amplifier with its virtual ground, and so its output, 3 mV above vbl.
.subckt afe vdd vss in csa_out iref vbl
Cf in csa_out 10f
Rf in csa_out 1G
Eamp csa_out vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - v(vbl) - 3m)))'
Riref vdd iref 1meg
.ends
