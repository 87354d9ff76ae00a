* pulse: the channel's response to 2 fC through a 100 fF detector, its time over threshold at 10 fC and its power
* Electrons are collected: the charge into the input is negative and csa_out rises, and hit goes high.
* The runner (signoff, or whittle check) supplies models, corner, temperature, {vdd} and the cells.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param idisc_a = 0.5u  $ reference current drawn from the idisc port
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param qth = 0.5f      $ threshold charge
.param qtot = 10f      $ charge of the time-over-threshold run
.param qpulse = {qth}  $ the charge of the pulse source, first the threshold's, then altered
.param tq = 1n         $ length of the charge pulse
.param vth_v = 1.2     $ threshold while the 0.5 fC level is found: above every peak, so hit stays low

Vdd vdd 0 {vdd}
Vdisc vdd_disc 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Idisc idisc 0 {idisc_a}
Vbl vbl 0 {vbl_v}
Vth vth 0 {vth_v}
Cdet in 0 100f
* current out of the input node: electrons in
Iq in 0 dc 0 pulse(0 {qpulse/tq} 20n 100p 100p {tq - 100p})
Xdut vdd vss in csa_out iref vbl vdd_disc vth idisc hit afe
* the test charges and the baseline port, for the control block
.csparam qin_fc = {qin * 1e15}
.csparam qin_e = {qin / 1.602176634e-19}
.csparam vbl_v = {vbl_v}
.csparam qin_charge = {qin}
.csparam qtot = {qtot}
.csparam half = {vdd / 2}

.control
* the nominal 0.5 fC level: the peak of a 0.5 fC pulse on this netlist, with hit held low
tran 20p 120n 0 100p
meas tran level max v(csa_out) from=20n to=120n
let threshold = level

* gain, baseline and the CSA's supply at 2 fC, with the threshold at that level
alterparam qpulse = $&qin_charge
alterparam vth_v = $&threshold
reset
tran 20p 120n 0 100p
meas tran base find v(csa_out) at=19n
meas tran peak max v(csa_out) from=20n to=120n
meas tran ivdd avg i(Vdd) from=5n to=19n
meas tran vsup avg v(vdd) from=5n to=19n
meas tran t_rise when v(csa_out)='base+0.02' rise=1 from=20n
meas tran t_cross when v(csa_out)=tran1.threshold rise=1 from=20n
meas tran t_hit when v(hit)=half rise=1 from=20n
* with no rise of 20 mV t_rise does not exist and the next line is an error: no figure, never 0
let sensitivity_mv_fc = (peak - base) / qin_fc * 1e3 + 0 * t_rise
let csa_power_uw = -ivdd * vsup * 1e6
* baseline above vbl at the sample's own gain per electron
let baseline_e = (base - vbl_v) / ((peak - base) / qin_e) + 0 * t_rise
let threshold_mv = (tran1.threshold - base) * 1e3 + 0 * t_rise
print sensitivity_mv_fc csa_power_uw baseline_e threshold_mv
* the disc's delay from the crossing of the threshold to hit's rise through half the supply
let disc_delay_ns = (t_hit - t_cross) * 1e9
print disc_delay_ns

* 10 fC: the width of hit, and the whole channel's supply at rest
alterparam qpulse = $&qtot
reset
tran 100p 450n 0 500p
meas tran hit_rise when v(hit)=half rise=1 from=20n
* a hit that never returns leaves hit_fall undefined: no figure, never 0
meas tran hit_fall when v(hit)=half fall=1 from=20n
meas tran iall avg i(Vdd) from=5n to=19n
meas tran idisc_supply avg i(Vdisc) from=5n to=19n
meas tran vall avg v(vdd) from=5n to=19n
let power_uw = -(iall + idisc_supply) * vall * 1e6
let disc_power_uw = -idisc_supply * vall * 1e6
print power_uw disc_power_uw
let tot_10fc_ns = (hit_fall - hit_rise) * 1e9
print tot_10fc_ns
.endc
.end
