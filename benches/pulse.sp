* pulse: the channel's response to 2 fC through a 100 fF detector, and the CSA's supply power
* Electrons are collected: the charge into the input is negative and csa_out rises.
* The runner (signoff, or whittle check) supplies models, corner, temperature, {vdd} and the cells.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param tq = 1n         $ length of the charge pulse
.param cdisc = 15f     $ disc's expected input capacitance (specs/pixel_afe.toml), until disc is placed in afe

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Vbl vbl 0 {vbl_v}
Cdet in 0 100f
* current out of the input node: electrons in
Iq in 0 dc 0 pulse(0 {qin/tq} 20n 100p 100p {tq - 100p})
Xdut vdd vss in csa_out iref vbl afe
Cdisc csa_out 0 {cdisc}
* the test charge and the baseline port, for the control block
.csparam qin_fc = {qin * 1e15}
.csparam qin_e = {qin / 1.602176634e-19}
.csparam vbl_v = {vbl_v}

.control
tran 20p 120n
meas tran base find v(csa_out) at=19n
meas tran peak max v(csa_out) from=20n to=120n
meas tran ivdd avg i(Vdd) from=5n to=19n
meas tran vsup avg v(vdd) from=5n to=19n
meas tran t_rise when v(csa_out)='base+0.02' rise=1 from=20n
* with no rise of 20 mV t_rise does not exist and the next line is an error: no figure, never 0
let sensitivity_mv_fc = (peak - base) / qin_fc * 1e3 + 0 * t_rise
let csa_power_uw = -ivdd * vsup * 1e6
* baseline above vbl at the sample's own gain per electron
let baseline_e = (base - vbl_v) / ((peak - base) / qin_e) + 0 * t_rise
print sensitivity_mv_fc csa_power_uw baseline_e
.endc
.end
