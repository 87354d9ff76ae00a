* noise: equivalent noise charge at the discriminator input (csa_out), 100 fF detector
* enc_e = rms output noise from 1 kHz to 10 GHz over the step per electron of a 2 fC pulse.
* csa_jitter_ps = the same noise over the output's slope where it crosses 0.5 fC of the pulse.
* The runner (signoff, or whittle check) supplies models, corner, temperature, {vdd} and the cells.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param qth = 0.5f      $ discriminator threshold
.param tq = 1n         $ length of the charge pulse
.param idisc_a = 0.5u  $ reference current drawn from the idisc port
.param vth_v = 0.65    $ threshold port about the 0.5 fC level, so the disc's input is as in operation

Vdd vdd 0 {vdd}
Vdisc vdd_disc 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Idisc idisc 0 {idisc_a}
Vth vth 0 {vth_v}
Vbl vbl 0 {vbl_v}
Cdet in 0 100f
* current out of the input node: electrons in; also the .noise input
Iq in 0 dc 0 ac 1 pulse(0 {qin/tq} 20n 100p 100p {tq - 100p})
Xdut vdd vss in csa_out iref vbl vdd_disc vth idisc hit afe
* the test charge in electrons and the threshold's share of it, for the control block
.csparam qin_e = {qin / 1.602176634e-19}
.csparam qth_share = {qth / qin}

.control
tran 20p 120n
meas tran base find v(csa_out) at=19n
meas tran peak max v(csa_out) from=20n to=120n
meas tran t_rise when v(csa_out)='base+0.02' rise=1 from=20n
* with no rise of 20 mV t_rise does not exist and the next line is an error: no figure, never 0
let gain_uv_e = (peak - base) / qin_e * 1e6 + 0 * t_rise
* slope where the output crosses the threshold
meas tran t_threshold when v(csa_out)='base+qth_share*(peak-base)' rise=1 from=20n
* Take the slope from deriv() of the output, because this ngspice fails meas deriv as not supported.
let csa_slope = deriv(v(csa_out))
meas tran slope_threshold find csa_slope at=t_threshold
noise v(csa_out) Iq dec 20 1k 10G
let noise_mv = onoise_total * 1e3
let gain_uv_e = tran1.gain_uv_e
let enc_e = onoise_total / (gain_uv_e * 1e-6)
let csa_jitter_ps = onoise_total / tran1.slope_threshold * 1e12 + 0 * tran1.t_rise
print gain_uv_e noise_mv enc_e csa_jitter_ps
.endc
.end
