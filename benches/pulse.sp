* pulse: the channel's response to 2 fC through a 100 fF detector, and the CSA's supply power
* Electrons are collected: the charge into the input is negative and csa_out rises.
* The runner (signoff, or whittle check) supplies models, corner, temperature, {vdd} and the cells.
.param iref_a = 0.7u   $ reference current drawn from the iref port (docs/csa.md)
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param tq = 1n         $ length of the charge pulse

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Vbl vbl 0 {vbl_v}
Cdet in 0 100f
* current out of the input node: electrons in
Iq in 0 dc 0 pulse(0 {qin/tq} 20n 100p 100p {tq - 100p})
Xdut vdd vss in csa_out iref vbl afe

.tran 20p 120n
.meas tran base find v(csa_out) at=19n
.meas tran peak max v(csa_out) from=20n to=120n
.meas tran sensitivity_mv_fc param='(peak - base) / (qin * 1e15) * 1e3'
.meas tran ivdd avg i(Vdd) from=5n to=19n
.meas tran csa_power_uw param='-ivdd * vdd * 1e6'
.end
