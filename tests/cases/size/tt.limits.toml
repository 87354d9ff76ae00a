# The specification's rows at the typical corner alone, for the sizing tests.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "sensitivity"
figure = "pulse.sensitivity_mv_fc"
min = 50

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 200

[[spec]]
name = "jitter"
figure = "jitter.jitter_ps"
max = 100

[[spec]]
name = "power"
figure = "pulse.power_uw"
max = 40

[[spec]]
name = "tot_10fc"
figure = "pulse.tot_10fc_ns"
max = 300

[[spec]]
name = "threshold_dispersion"
figure = "trim.threshold_e"
max = 60
samples = 40
statistic = "sigma"

[[spec]]
name = "dac_dnl"
figure = "dac.dnl_lsb"
max = 0.5
samples = 40

[[spec]]
name = "dac_monotonic"
figure = "dac.monotonic"
min = 1
samples = 40
