# The jitter bench

The jitter row holds the rms spread of hit's leading edge to 100 ps (stretch 50 ps) for 2 fC signals,
with the threshold at the nominal 0.5 fC level. benches/jitter.sp measures it on the extracted afe at
every corner. This note describes the bench, its counts and cost, the figures of the first sign-off
run, a hand calculation at tt, and the finding that the spread is three to four times what noise over
slope predicts.

## How the bench works

An ngspice transient carries no device noise, so the bench injects it with two seeded trrandom
sources. trrandom repeats under a fixed seed, where trnoise does not (DR-15). Each source holds a
Gaussian value for one noise step and is sized from .noise on the same netlist and corner.

| source | where | stands for | sized from |
|---|---|---|---|
| Vcn | in series below the 100 fF detector | the CSA's noise | .noise at csa_out over the band of the static case |
| Vdn | in series with vth | the disc's own input-referred noise | .noise at hit with the disc at its trip point |

The bench runs in five steps at each corner.

1. A noiseless 0.5 fC pulse with vth parked at 1.2 V gives the threshold level, the peak of csa_out.
2. A noiseless 2 fC pulse with vth at that level gives the slope where csa_out crosses it
   (slope_mv_ns), the disc's delay from that crossing to hit (disc_delay_ns), and what is left of the
   pulse one period later (residue_mv).
3. Three .noise runs with the disc held at its trip point. A loop from hit to vth through an LC
   low-pass (1 GH, 1 F) closes at DC only, so the operating point puts hit inside its transition and the
   loop is open over the whole .noise band. The runs give csa_out's noise referred to Vcn, and hit's
   noise referred to Vcn and to Vdn. The disc's own noise, referred to vth, is the part of hit's noise
   that csa_out's noise does not explain.
4. The static case. Both sources run for 20 us with no pulse, and the rms of csa_out from 1 us on
   (noise_static_mv) is set beside .noise integrated over the same band (noise_ac_mv).
5. The pulses. Fresh draws of both sources, 52 pulses of 2 fC 500 ns apart, and the time from each
   pulse to hit's rise through half the supply. The first two pulses start the train and are not
   counted. jitter_ps is the sample standard deviation of the other 50.

jitter_calc_ps adds the CSA's output noise and the disc's own input-referred noise in quadrature and
divides by the slope of step 2. The disc gathers its noise over about its delay, so its term is its
input-referred noise from 1 kHz to 1/(2 disc_delay_ns). Its source carries the mean density of that
band. The bench also prints the disc's own term over the slope (disc_jitter_ps), the disc's gain from
vth to hit at 1 kHz (disc_gain) and the CSA's band (csa_band_mhz).

## Counts and steps

| quantity | value | reason |
|---|---|---|
| counted pulses | 50 | the rms of 50 crossings has a standard error of 1/sqrt(2 x 50) = 10 %, so three of them fit in the row's margin of 1.3 |
| pulse spacing | 500 ns | a 2 fC pulse returns to the baseline in about 130 ns, undershoots by 42 mV at 200 ns and rings until about 700 ns (ss). At 500 ns each pulse starts about 3 mV high, the same for every counted pulse once two have passed |
| noise step | 4 ns | csa_out's response to Vcn falls to half its peak power at 12.6 to 14.1 MHz, so 4 ns is 1/(17.7 f-3dB) at worst. The bench prints no jitter_ps if the step passes 1/(8 f-3dB) |
| static window | 19 us | csa_out's noise has a statistical bandwidth of about 14 MHz at ss, so 19 us holds about 530 degrees of freedom and the rms a standard error of 3 % |
| time step on the pulses | at most 500 ps | at tt with 12 pulses the spread was 246, 247, 253 and 301 ps at 100 ps, 200 ps, 500 ps and 1 ns (scratch runs, as described in the section on the spread below) |

The architecture planned a 200 ps step, 150 ns spacing and 3 minutes a corner (section 9). We changed
the step and the spacing and kept the 50 pulses. At 150 ns each pulse would start 32 mV under the
baseline, in the undershoot of the one before. Each change of a source's value costs the solver four to
five time points, so a 200 ps step would cost twenty times the points of a 4 ns one.

A value change of a noise source that falls on a pulse's corner stops this ngspice with "timestep too
small", and so can a time point that lands a rounding error short of a corner. The sources start 3/8 of
a step late and the pulses 0.3 ns past the round 1 us. The transients use KLU, which ran the extracted
afe 2.5 times as fast as the default solver. This ngspice runs .noise only with the default solver, so
the bench switches between the two.

## Figures

From `signoff run signoff/afe.toml` on the extracted afe at commit 8fa689b (verdict SIGNOFF OPEN).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps | 334.7 | 425.9 | 263.0 | 317.1 | 410.3 |
| jitter_calc_ps | 93.5 | 102.3 | 83.4 | 92.3 | 95.7 |
| disc_jitter_ps | 15.5 | 18.0 | 12.1 | 16.3 | 18.7 |
| noise_static_mv | 1.873 | 1.846 | 1.874 | 1.873 | 1.860 |
| noise_ac_mv | 1.880 | 1.851 | 1.886 | 1.880 | 1.873 |
| disc_noise_mv | 0.316 | 0.331 | 0.276 | 0.337 | 0.373 |
| slope_mv_ns | 20.39 | 18.39 | 22.85 | 20.68 | 19.95 |
| disc_delay_ns | 35.4 | 39.8 | 31.9 | 34.8 | 34.6 |
| disc_gain | 12,437 | 19,939 | 8,466 | 12,550 | 5,269 |
| residue_mv | 2.98 | 3.31 | 2.38 | 2.66 | 3.37 |
| csa_band_mhz | 12.6 | 14.1 | 12.6 | 14.1 | 14.1 |

The jitter row misses at every corner, by a factor of 2.6 at ff and 4.3 at ss. It stands on
signoff/pending as afe:spec:jitter with its figure. The .ci/run of commit f48e593, with the same bench,
on a fresh clone printed the same jitter_ps at every corner, to the last digit.

The csa's core-current repair (doc/csa.md) resized the csa and held its cascode bias with CN and CP.
`signoff run signoff/afe.toml` on the design files of that commit gives, with the same disc:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps | 294.4 | 360.7 | 248.9 | 281.0 | 360.1 |
| jitter_calc_ps | 93.8 | 102.9 | 83.1 | 93.0 | 95.6 |
| slope_mv_ns | 19.96 | 18.12 | 22.12 | 20.21 | 19.59 |
| disc_delay_ns | 35.6 | 39.9 | 32.1 | 34.9 | 34.9 |
| csa_band_mhz | 15.8 | 17.8 | 15.8 | 17.8 | 17.8 |

The spread is 3.0 to 3.8 times noise over slope, where it was 3.2 to 4.3 times. The disc still decides
30 to 40 ns after the crossing, so the row stands on signoff/pending with 360.7 ps at ss.

## Hand calculation at tt

We take the CSA's output noise from the noise bench, the ENC of 147.3 e- at 12.85 uV per electron,
which is 1.893 mV from 1 kHz to 10 GHz. The jitter bench's band, 53 kHz to 125 MHz, leaves out about
1 % of that power. The disc's input-referred noise at its trip point is flat at about 84 nV/sqrt(Hz)
from 1 to 10 MHz. Over 1/(2 x 35.4 ns) = 14.1 MHz that gives sqrt(7.06e-15 x 14.1e6) = 0.316 mV. The
slope where csa_out crosses the threshold is 20.4 mV/ns (19.6 mV/ns in the noise bench, which takes it
5 mV higher, at a quarter of the step).

    jitter_calc = sqrt(1.893^2 + 0.316^2) mV / 20.4 mV/ns = 1.919 / 20.4 ns = 94.1 ps

The bench prints 93.5 ps. The static case agrees with .noise to under 1 % at every corner.

## Why the spread is four times noise over slope

Noise over slope holds for a comparator that decides at the instant its input crosses the threshold.
Our disc does not. Its pair is a pfet_01v8_lvt pair in weak inversion, and it stays in its linear range
until its input is about 2nUT past vth, some 70 mV at tt and 85 mV at ss. A 2 fC signal peaks only
100 mV (ss) to 125 mV (tt) past the 0.5 fC level. So the pair steers current into load_in (51 fF of
wiring) all the way from the crossing to near the peak, and the decision gathers the input's noise over
that stretch, where csa_out flattens. In a noiseless 2 fC run at ss on the same netlist, csa_out rises
18.4 mV/ns at the threshold, 7.1 mV/ns 70 mV past it and 4.8 mV/ns 80 mV past it. The spread at ss,
425.9 ps for 1.88 mV of noise, matches an effective slope of 4.4 mV/ns.

Two runs at tt with 12 pulses, one with each source held at zero, split the spread. They ran in a
scratch folder on the extracted afe of the sign-off run, with an earlier form of the deck that held
1 us of static case and the pulses in one transient. The CSA's noise alone gave 210 ps and the disc's
alone 115 ps, against 92 and 15.5 ps of noise over slope.
Both are enlarged, the disc's most, because its white source reaches the pair at every frequency and
the pair's gathering is not a band of 1/(2 delay).

The stand-in tests/cases/afe_noisy.spice shows that the bench itself follows noise over slope when the
comparator decides within 2 mV. With seed 1 it gives 217 ps against 181 ps, and the seeds 2 to 9 gave
157 to 206 ps (mean 182 ps) in runs of the bench on the stand-in at commit 8fa689b.

The sizing predicts the channel's jitter as noise over slope (predict.jitter), so its 100.8 ps at ss
for this design is four times short. Meeting the row needs a disc that decides while csa_out is steep.
That means less wiring on load_in (the disc's delay is 35 ns against the 13 ns predicted,
whittle:miss:disc_delay), more first-stage current, or regeneration once the pair tips. The sizing must
also carry the disc's gathering into its prediction. Neither is built here. The jitter row and the check
below stay open.

## The project's checks

`python3 -m whittle jitter` reads the jitter bench's figures from the sign-off run at every corner of
the specification and holds them to three checks (whittle/jitter.py, tests/test_jitter.py). A check
that fails at any corner must stand on signoff/pending as whittle:jitter:NAME, and one that passes at
every corner must not. CI runs it after the sign-off.

| check | holds | on the run above |
|---|---|---|
| static_noise | noise_static_mv within 10 % of noise_ac_mv | passes, 0.993 to 0.997 |
| noise_over_slope | jitter_ps within 25 % of jitter_calc_ps | fails, 3.15 to 4.29, listed |
| disc_noise | disc_noise_mv above zero and disc_gain at least 100, so the disc's noise was taken at its trip point | passes, gains 5,269 to 19,939 |

The bench's arithmetic is tested on the stand-in against hand values (tests/test_benches.py): the
CSA's noise from 4kT x 5 MOhm through two poles, the disc's from 4kT x 1 MOhm over 1/(2 delay), the
delay, the gain at the trip point and the slope. Two runs with seed 1 give equal jitter_ps, and seed 2
a different one. A band on the .noise point just past 1/(8 step) gives no jitter_ps, and the point below
it does. A train in which some pulses find no edge gives none, and neither does a dead output.

## Cost

Five corners at once on the 8-core machine took 502 to 549 s a corner in a scratch folder. A 2 us
transient with both sources on took about 2.6 ms a time point with KLU. The sign-off ran the same five
runs beside its other benches within its spec check of 490 s. That is past the 3 minutes a corner that
the architecture planned. On 2 cores the spec check took 1559 s at commit f48e593, against 942 s at
151ddb8 before the bench, and the whole of .ci/run 2199 s, inside its 60 minutes (README).
