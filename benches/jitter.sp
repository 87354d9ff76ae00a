* jitter: rms spread of hit's leading edge for 2 fC pulses, the threshold at the nominal 0.5 fC level
* A transient holds no device noise, so two seeded trrandom sources carry it, each sized from .noise on
* this netlist and corner: one below the detector for the CSA's noise, one in series with vth for the
* disc's own input-referred noise, taken with the disc held at its trip point. doc/jitter.md has the
* counts and a hand calculation. The runner supplies models, corner, temperature, seed and {vdd}.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param idisc_a = 0.5u  $ reference current drawn from the idisc port
.param vbl_v = 0.6     $ baseline voltage port
.param qin = 2f        $ test charge
.param qth = 0.5f      $ threshold charge
.param tq = 1n         $ length of the charge pulse
.param qpulse = {qth}  $ the charge of the pulse source, first the threshold's, then altered
.param start = 20n     $ the first pulse
.param vth_v = 1.2     $ threshold while the 0.5 fC level is found: above every peak, so hit stays low
.param step = 4n       $ hold time of each noise value, until csa_out's band sets it
.param period = 500n   $ pulse spacing: 2 fC, its discharge and the undershoot after it are over
.param pulses = 50     $ counted pulses: 3 standard errors of the rms, 3/sqrt(2 x 50), inside the margin of 1.3
.param dof = 560       $ degrees of freedom of the static case, 2 x band x time: 1/sqrt(2 dof) = 3 % on the rms
.param quiet = 0       $ end of the static case, set from the band of csa_out's noise
.param settle = 1u     $ the sources' start-up: the static window and the pulses begin here
.param loop = 0        $ 1 holds vth at the disc's trip point through a loop closed at DC only
.param sigma_csa = 0   $ rms of the held values of each noise source, set from .noise
.param sigma_disc = 0

Vdd vdd 0 {vdd}
Vdisc vdd_disc 0 {vdd}
Vss vss 0 0
Iref iref 0 {iref_a}
Idisc idisc 0 {idisc_a}
Vbl vbl 0 {vbl_v}

* vth at the level, or at hit itself through a low-pass that is open above 1 kHz
Bcopy copy 0 v = v(hit)
Lhold copy held 1G
Chold held 0 1
Bth level 0 v = {loop} * v(held) + (1 - {loop}) * {vth_v}
* Start the noise values 3/8 of a step late, clear of the pulses' corners: a value change on a corner
* stops this ngspice with "timestep too small".
Vdn vth level dc 0 ac 1 trrandom(2 {step} {3 * step / 8} {sigma_disc} 0)

* the detector with its noise source below it; current out of the input node: electrons in
Cdet in det 100f
Vcn det 0 dc 0 ac 1 trrandom(2 {step} {3 * step / 8} {sigma_csa} 0)
Iq in 0 dc 0 pulse(0 {qpulse/tq} {start} 100p 100p {tq - 100p} {period})
Xdut vdd vss in csa_out iref vbl vdd_disc vth idisc hit afe

.csparam qin_charge = {qin}
.csparam half = {vdd / 2}
.csparam step_s = {step}
.csparam period_s = {period}
.csparam pulses_n = {pulses}
.csparam quiet_s = {quiet}
.csparam settle_s = {settle}
.csparam once = {period + 19n}
.csparam dof_n = {dof}
.csparam first = {settle + 0.3n}

.control
* KLU for the transients; this ngspice runs .noise only with its default solver
option klu

* the nominal 0.5 fC level, noiseless, with hit held low
tran 20p 120n 0 100p
meas tran level max v(csa_out) from=20n to=120n
set threshold = $&level

* 2 fC with vth at that level: the slope where csa_out crosses it, the disc's delay, and what is left of
* the pulse a period later
alterparam qpulse = $&qin_charge
alterparam vth_v = $threshold
reset
option klu
tran 20p $&once 0 100p
meas tran base find v(csa_out) at=19n
meas tran t_cross when v(csa_out)=$threshold rise=1 from=20n
meas tran t_hit when v(hit)=half rise=1 from=20n
meas tran after find v(csa_out) at=$&once
let csa_slope = deriv(v(csa_out))
meas tran slope find csa_slope at=t_cross
let slope_mv_ns = slope * 1e-6
let disc_delay_ns = (t_hit - t_cross) * 1e9
let residue_mv = (after - base) * 1e3
print slope_mv_ns disc_delay_ns residue_mv
set pulse_plot = $curplot

* noise with the disc at its trip point: csa_out's, then hit's, referred to each source, up to 1 GHz,
* past any band that the steps below hold
alterparam loop = 1
reset
option sparse
noise v(csa_out) Vcn dec 20 1k 1G
setplot previous
set csa_plot = $curplot
let s_csa_out = onoise_spectrum^2
let referred_csa = inoise_spectrum^2
noise v(hit) Vcn dec 20 1k 1G
setplot previous
set hit_plot = $curplot
let referred_hit = inoise_spectrum^2
noise v(hit) Vdn dec 20 1k 1G
setplot previous
let referred_vth = inoise_spectrum^2
let gain_vth = sqrt({$hit_plot}.onoise_spectrum^2 / referred_vth)
let disc_gain = gain_vth[0]

* csa_out's band, the f-3dB of its response to Vcn
let f = frequency
let response = {$csa_plot}.s_csa_out / {$csa_plot}.referred_csa
let csa_band_mhz = vecmax(f * (response ge vecmax(response) / 2)) * 1e-6
print csa_band_mhz

* Take the longest of these steps that is at most 1/(8 f-3dB). Each divides the pulse spacing, so every
* pulse meets the noise values at one phase, and there the value changes keep 100 ps off its corners. A
* band past 1/(8 x 2 ns) takes 2 ns, fails the check below and gives no figure.
compose steps values 10n 6.25n 5n 4n 3.125n 2.5n 2n
let noise_step = vecmax(steps * (steps le 1 / (8 * csa_band_mhz * 1e6)))
if noise_step eq 0
  let noise_step = vecmin(steps)
end
let step_ns = noise_step * 1e9
print step_ns
if noise_step * csa_band_mhz * 1e6 le 1 / 8
  let step_held = 1
end

* the static case's length from the statistical band of csa_out's noise up to 1/(2 step)
let top = f le 0.5 / noise_step
let power = integ({$csa_plot}.s_csa_out * top)
let square = integ({$csa_plot}.s_csa_out^2 * top)
let noise_band_mhz = power[length(f) - 1]^2 / square[length(f) - 1] * 1e-6
let quiet_end = settle_s + dof_n / (2 * noise_band_mhz * 1e6)
let static_us = (quiet_end - settle_s) * 1e6
let past = 2 * quiet_end
print noise_band_mhz static_us

* the CSA's source: csa_out's noise over the band of the static case, 1/(quiet - settle) to 1/(2 step)
let band = (f ge 1 / (quiet_end - settle_s)) * top
let held = (sin(pi * f * noise_step) / (pi * f * noise_step))^2
let csa_out_v2 = integ({$csa_plot}.s_csa_out * band)
let transfer_v2 = integ(response * held * band)
let noise_ac_mv = sqrt(csa_out_v2[length(f) - 1]) * 1e3
let sigma_csa_v = sqrt(csa_out_v2[length(f) - 1] / transfer_v2[length(f) - 1] / (2 * noise_step))

* the disc's own part of hit's noise, referred to vth; the disc gathers it over about its delay
let own = (1 - {$csa_plot}.referred_csa / {$hit_plot}.referred_hit) * referred_vth
let window = 1 / (2 * {$pulse_plot}.disc_delay_ns * 1e-9)
let own_v2 = integ(own * (f le window))
let disc_noise_mv = sqrt(own_v2[length(f) - 1]) * 1e3
let sigma_disc_v = sqrt(own_v2[length(f) - 1] / (window - f[0]) / (2 * noise_step))
let disc_jitter_ps = disc_noise_mv / {$pulse_plot}.slope_mv_ns * 1e3
print noise_ac_mv disc_noise_mv disc_gain disc_jitter_ps sigma_csa_v sigma_disc_v
set noise_plot = $curplot

* the static case: both sources on, no pulse
alterparam loop = 0
alterparam step = $&noise_step
alterparam quiet = $&quiet_end
alterparam start = $&past
alterparam sigma_csa = $&sigma_csa_v
alterparam sigma_disc = $&sigma_disc_v
reset
option klu
tran 1n $&quiet_s 0 $&step_s
meas tran mean avg v(csa_out) from=$&settle_s to=$&quiet_s
* Take the rms about the mean: the difference of two squares near (0.6 V)^2 loses the noise.
let deviation = v(csa_out) - mean
meas tran static rms deviation from=$&settle_s to=$&quiet_s
let noise_static_mv = static * 1e3
print noise_static_mv

* The pulses, a new draw of both sources. The disc's edge needs steps of at most 500 ps; the first two
* pulses set the train going and are not counted. The pulses start 0.3 ns off the round times, where a
* time point may fall a rounding error short of a corner and stop the run with "timestep too small".
alterparam start = $&first
reset
option klu
let stop = first + (pulses_n + 2) * period_s
tran 1n $&stop 0 500p
* Each pulse's edge within its own period; a pulse with none keeps its lead of a whole period.
let lead = vector(pulses_n) * 0 + period_s
let k = 0
while k < pulses_n
  let from = first + (k + 2) * period_s
  let until = from + period_s
  unlet edge
  meas tran edge when v(hit)=half rise=1 from=$&from to=$&until
  let lead[k] = edge - from
  let k = k + 1
end
if vecmax(lead) lt period_s
  let every_edge = 1
end
* With the step too long for the band, or a pulse without an edge, step_held or every_edge does not exist
* and the next line is an error: no figure.
let spread = sqrt(mean((lead - mean(lead))^2) * pulses_n / (pulses_n - 1))
let jitter_ps = spread * 1e12 * {$noise_plot}.step_held * every_edge
let noise_mv = sqrt({$noise_plot}.noise_ac_mv^2 + {$noise_plot}.disc_noise_mv^2)
let jitter_calc_ps = noise_mv / {$pulse_plot}.slope_mv_ns * 1e3
print jitter_ps jitter_calc_ps
.endc
.end
