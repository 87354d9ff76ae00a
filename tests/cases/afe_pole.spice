* Stand-in for afe: the ideal charge amplifier seen through one 5 ns pole and an ideal buffer.
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in core 10f
Rf in core 1G
Eamp core vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - 0.6)))'
* keep the pole's own kT/C to microvolts with a small R and a large C
Rpole core pole 5
Cpole pole vss 1n
Ebuffer csa_out vss pole vss 1
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Bhit hit vss v = v(vdd_disc) * 0.5 * (1 + tanh((v(csa_out) - v(vth)) / 1m))
.ends
