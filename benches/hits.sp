* hits: one hit for each event of 10, 20 and 40 fC, the threshold at the nominal 0.5 fC level
* Electrons are collected: the charge into the input is negative and csa_out rises. hit is watched for 3 us
* after the charge (4 us at 40 fC), long after the network has brought csa_out back, and hits_NNfc counts
* its rises through half the supply. rebound_NNfc_mv is csa_out's highest point over its baseline after
* the first hit has ended, and threshold_mv the threshold over the baseline.
* The runner (signoff, or whittle check) supplies models, corner, temperature, {vdd} and the cells.
.param iref_a = 2u     $ reference current drawn from the iref port (specs/pixel_afe.toml)
.param idisc_a = 0.5u  $ reference current drawn from the idisc port
.param vbl_v = 0.6     $ baseline voltage port
.param qth = 0.5f      $ threshold charge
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
.csparam half = {vdd / 2}

.control
* the nominal 0.5 fC level, as the pulse bench finds it
tran 20p 120n 0 100p
meas tran level max v(csa_out) from=20n to=120n
let threshold = level
alterparam vth_v = $&threshold

foreach charge 10 20 40
  if $charge = 40
    set stop = 4.02u
  else
    set stop = 3.02u
  end
  let charge_c = $charge * 1e-15
  alterparam qpulse = $&charge_c
  reset
  tran 200p $stop 0 1n
  meas tran base find v(csa_out) at=19n
  * a hit that never rises or never falls leaves no figure
  meas tran first_rise when v(hit)=half rise=1 from=20n
  meas tran first_fall when v(hit)=half fall=1 from=20n
  meas tran top max v(csa_out) from=first_fall to=$stop

  * each rise of hit between two time points
  let high = v(hit) gt half
  let points = length(high)
  let before = high[0,points - 2]
  let after = high[1,points - 1]
  let rises = mean((after - before) gt 0.5) * (points - 1) + 0 * (first_rise + first_fall)
  let rebound = (top - base) * 1e3
  echo "hits_{$charge}fc = $&rises"
  echo "rebound_{$charge}fc_mv = $&rebound"
end
let threshold_mv = (tran1.threshold - base) * 1e3
print threshold_mv
.endc
.end
