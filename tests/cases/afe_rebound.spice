* Stand-in for afe: the ideal charge amplifier of afe_tot.spice, whose output core drains at a constant
* 50 nA, and csa_out that carries two echoes of core on top of it, 4 % of core's swing 1 us later and 3 %
* 2 us later. The echoes stand for a rebound after the first hit: 10 fC (core 995 mV over vbl) echoes 39.8 mV,
* under the 45 mV threshold of 0.5 fC, and 20 or 40 fC (core held at vdd, 1.2 V over vbl) 48 mV, over it, for
* one more hit (tests/test_benches.py has the hand values).
.subckt afe vdd vss in csa_out iref vbl vdd_disc vth idisc hit
Cf in core 10f
Bdischarge core in i = 50n * tanh((v(core) - v(vbl)) / 1m)
Eamp core vss vol='max(0, min(v(vdd), v(vbl) - 1e5 * (v(in) - 0.6)))'
Tfirst core vss first vss z0=50 td=1u
Rfirst first vss 50
Tsecond core vss second vss z0=50 td=2u
Rsecond second vss 50
Eout csa_out vss vol='v(core) + 0.04 * (v(first) - v(vbl)) + 0.03 * (v(second) - v(vbl))'
Riref vdd iref 1meg
Ridisc vdd_disc idisc 1meg
Tdelay csa_out vss late vss z0=50 td=3n
Rlate late vss 50
Bhit hit vss v = v(vdd_disc) * 0.5 * (1 + tanh((v(late) - v(vth)) / 1m))
.ends
