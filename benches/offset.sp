* offset: the CSA's baseline and the discriminator's offset, in electrons at the sample's own gain
* baseline_e = csa_out's DC level above vbl, disc_offset_e = vth at the trip point less csa_out, both
* over the step per electron of a 2 fC pulse, and threshold_e = their sum, the sample's untrimmed
* threshold; csa_power_uw = the CSA's supply at rest. The trip point is the mean of vth where hit falls
* on a slow rising ramp and where it rises on the falling ramp back, so the disc's delay cancels. One
* transient holds the pulse and the ramps: a DC sweep of vth, or a second operating point, needs gmin
* stepping on the extracted netlist (a DC sweep took over 15 minutes a sample).
* The runner (signoff, or whittle check) supplies models, corner, temperature, seed, {vdd} and the cells.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param idisc_a = 0.5u  $ reference current drawn from the idisc port
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param tq = 1n         $ length of the charge pulse
.param vth_v = 1.2     $ threshold while the gain is measured: above every 2 fC peak, so hit stays low
.param span = 100m     $ the trip point is sought this far either side of vbl
.param ramp = 2u       $ each way: 0.1 mV/ns, from 150 ns, after the pulse has drained

Vdd vdd 0 {vdd}
Vdisc vdd_disc 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Idisc idisc 0 {idisc_a}
Vbl vbl 0 {vbl_v}
Vth vth 0 pwl(0 {vth_v} 150n {vth_v} 151n {vbl_v - span} {151n + ramp} {vbl_v + span} {151n + 2 * ramp} {vbl_v - span})
Cdet in 0 100f
* current out of the input node: electrons in
Iq in 0 dc 0 pulse(0 {qin/tq} 20n 100p 100p {tq - 100p})
Xdut vdd vss in csa_out iref vbl vdd_disc vth idisc hit afe
.csparam qin_e = {qin / 1.602176634e-19}
.csparam vbl_v = {vbl_v}
.csparam turn = {151n + ramp}
.csparam half = {vdd / 2}

.control
* gain per electron and the baseline, then the trip point on the ramps
tran 50p 4.16u 0 4n
meas tran base find v(csa_out) at=19n
meas tran peak max v(csa_out) from=20n to=120n
meas tran ivdd avg i(Vdd) from=5n to=19n
meas tran vsup avg v(vdd) from=5n to=19n
meas tran t_rise when v(csa_out)='base+0.02' rise=1 from=20n
* with no rise of 20 mV t_rise does not exist and the next lines are errors: no figure, never 0
let gain_v_e = (peak - base) / qin_e + 0 * t_rise
let baseline_e = (base - vbl_v) / gain_v_e
let csa_power_uw = -ivdd * vsup * 1e6
print baseline_e csa_power_uw

* hit falls as vth rises past csa_out, and rises as vth comes back. Take the last edge of each ramp:
* the step of vth at 151 ns can make hit chatter early on (seen at ff).
meas tran t_falls when v(hit)=half fall=last from=160n to=turn
meas tran t_rises when v(hit)=half rise=last from=turn
meas tran rising find v(vth) at=t_falls
meas tran falling find v(vth) at=t_rises
meas tran held avg v(csa_out) from=300n to=4.15u
let disc_offset_mv = ((rising + falling) / 2 - held) * 1e3
let disc_offset_e = ((rising + falling) / 2 - held) / gain_v_e
print disc_offset_mv disc_offset_e

* the untrimmed threshold, both parts at the sample's own gain
let threshold_e = baseline_e + disc_offset_e
print threshold_e
.endc
.end
