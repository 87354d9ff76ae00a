# The jitter bench

The jitter row holds the rms spread of hit's leading edge to 100 ps (stretch 50 ps) for 2 fC signals,
with the threshold at the nominal 0.5 fC level. benches/jitter.sp measures it on the extracted afe at
every corner. This note describes the bench, its counts and cost, the figures of its sign-off runs, a
hand calculation at tt, and why the spread is still about twice what noise over slope predicts.

## How the bench works

An ngspice transient carries no device noise, so the bench injects it with two seeded trrandom
sources. trrandom repeats under a fixed seed, where trnoise does not (DR-15). Each source holds a
Gaussian value for one noise step and is sized from .noise on the same netlist and corner. The step
follows csa_out's band, so a faster CSA, or the schematic, gets a shorter one.

| source | where | stands for | sized from |
|---|---|---|---|
| Vcn | in series below the 100 fF detector | the CSA's noise | .noise at csa_out over the band of the static case |
| Vdn | in series with vth | the disc's own input-referred noise | .noise at hit with the disc at its trip point |

The bench runs in six steps at each corner.

1. A noiseless 0.5 fC pulse with vth parked at 1.2 V gives the threshold level, the peak of csa_out.
2. A noiseless 2 fC pulse with vth at that level gives the slope where csa_out crosses it
   (slope_mv_ns), the disc's delay from that crossing to hit (disc_delay_ns), and what is left of the
   pulse one period later (residue_mv).
3. Three .noise runs from 1 kHz to 1 GHz with the disc held at its trip point. A loop from hit to vth
   through an LC low-pass (1 GH, 1 F) closes at DC only, so the operating point puts hit inside its
   transition and the loop is open over the whole .noise band. The runs give csa_out's noise referred
   to Vcn, and hit's noise referred to Vcn and to Vdn. The disc's own noise, referred to vth, is the
   part of hit's noise that csa_out's noise does not explain. The runs end at a fixed 1 GHz, far above
   any band that the bench accepts, because the step is chosen from their result.
4. The first .noise run sets the step and the length of the static case. csa_out's band
   (csa_band_mhz) is the highest .noise point where its response to Vcn keeps half its peak power.
   The step (step_ns) is the longest listed step that is at most 1/(8 csa_band_mhz). The static case
   lasts 560 degrees of freedom of csa_out's noise, counted in its statistical band from 1 kHz to
   1/(2 step) (noise_band_mhz), so its length is static_us = 560 / (2 noise_band_mhz). Both sources'
   sigmas are then sized for that step.
5. The static case. Both sources run for static_us after 1 us of start-up with no pulse, and the rms
   of csa_out over that window (noise_static_mv) is set beside .noise integrated over the same band,
   1/static_us to 1/(2 step) (noise_ac_mv).
6. The pulses. Fresh draws of both sources, 52 pulses of 2 fC 500 ns apart, and the time from each
   pulse to hit's rise through half the supply. The first two pulses start the train and are not
   counted. jitter_ps is the sample standard deviation of the other 50.

jitter_calc_ps adds the CSA's output noise and the disc's own input-referred noise in quadrature and
divides by the slope of step 2. The disc gathers its noise over about its delay, so its term is its
input-referred noise from 1 kHz to 1/(2 disc_delay_ns). Its source carries the mean density of that
band. The bench also prints the disc's own term over the slope (disc_jitter_ps) and the disc's gain
from vth to hit at 1 kHz (disc_gain).

## Counts and steps

| quantity | value | reason |
|---|---|---|
| counted pulses | 50 | the rms of 50 crossings has a standard error of 1/sqrt(2 x 50) = 10 %, so three of them fit in the row's margin of 1.3 |
| pulse spacing | 500 ns | a 2 fC pulse returns to the baseline in about 130 ns, undershoots by 42 mV at 200 ns and rings until about 700 ns (ss). At 500 ns each pulse starts about 3 mV high, the same for every counted pulse once two have passed |
| noise step | the longest of 10, 6.25, 5, 4, 3.125, 2.5 and 2 ns that is at most 1/(8 f-3dB) | a held value's spectrum is down 0.22 dB at 1/(8 step), so the sources stay white across csa_out's band |
| static case | 560 degrees of freedom | the rms over N degrees of freedom has a standard error of 1/sqrt(2N), 3 % at 560, as the fixed 19 us window of the first sign-off run held at ss |
| time step on the pulses | at most 500 ps | at tt with 12 pulses the spread was 246, 247, 253 and 301 ps at 100 ps, 200 ps, 500 ps and 1 ns (scratch runs, as described in the section on the spread below) |

We round the step down to a short list rather than take 1/(8 f-3dB) itself. Each listed step divides
the 500 ns spacing, so every pulse meets the noise values at the same phase, and at that phase the
values change at least 100 ps away from the pulse's corners (4 ns comes closest). A step that does not
divide the spacing moves the phase from pulse to pulse. At 3.2 ns a value change falls exactly on the
end of the fourth pulse's rise. Even among the steps that divide it, those from 3.3 to 3.9 ns bring a
change within 60 ps of a corner, because the sources start 3/8 of a step late. The list stops at
2 ns, where the noisy transients already cost twice what they cost at 4 ns. A CSA whose band passes
1/(8 x 2 ns) = 62.5 MHz gets no jitter_ps until a shorter step is added and checked against the
corners in the same way.

A record of length T of noise with a statistical band B holds 2 B T degrees of freedom. The
statistical band is the square of the noise's integral over the integral of its square. csa_out's
noise is the response to Vcn times the CSA's own noise referred to Vcn, which is not white, so its band
is not csa_band_mhz. On the stand-in tests/cases/afe_noisy.spice it is 4.46 MHz against a csa_band_mhz
of 7.94 MHz, and a window sized from the latter would hold little more than half the degrees of
freedom we ask for.

The architecture planned a 200 ps step, 150 ns spacing and 3 minutes a corner (section 9). We changed
the step and the spacing and kept the 50 pulses. At 150 ns each pulse would start 32 mV under the
baseline, in the undershoot of the one before. Each change of a source's value costs the solver four to
five time points, so the noisy transients cost about the inverse of the step, and a 200 ps step would
cost some sixteen times the points of the 3.125 ns that the schematic takes.

A value change of a noise source that falls on a pulse's corner stops this ngspice with "timestep too
small", and so can a time point that lands a rounding error short of a corner. The sources start 3/8 of
a step late and the pulses 0.3 ns past the round 1 us. The transients use KLU, which ran the extracted
afe 2.5 times as fast as the default solver. This ngspice runs .noise only with the default solver, so
the bench switches between the two.

## Cost per corner

We ran the bench on the schematic, cells/afe.spice, at ss, tt and ff at once on two cores, as scratch
runs of the design files of the commit that brings this text. The command for ss was

    taskset -c 0,1 signoff sim signoff/afe.toml jitter --schematic --corner ss -j 1 --out build/jitter_schematic_ss

and the same for tt and ff. The schematic's CSA has twice the band of the extracted one, so it takes
the 3.125 ns step.

| figure | ss | tt | ff |
|---|---|---|---|
| csa_band_mhz | 39.8 | 35.5 | 31.6 |
| step_ns | 3.125 | 3.125 | 3.125 |
| noise_band_mhz | 20.8 | 28.4 | 35.4 |
| static_us | 13.5 | 9.9 | 7.9 |
| noise_static_mv | 2.091 | 2.186 | 2.282 |
| noise_ac_mv | 2.067 | 2.168 | 2.258 |
| disc_delay_ns | 8.6 | 7.6 | 6.6 |
| jitter_ps | 152.0 | 159.3 | 4.6 |
| jitter_calc_ps | 60.5 | 56.0 | 50.8 |
| wall time | 35.2 s | 31.8 s | 28.8 s |

The bench on a clone of 56a44b3, whose step was held at 4 ns, printed no jitter_ps at ss, where the
band allows 3.14 ns at most.

The figure at ff is not a spread. On the schematic at ff hit rises from 0 to 1.77 V within one time
step of the pulses' transient (500 ps at most), and the noise sources' steps divide the pulse spacing,
so every period holds the same time points and every edge falls between the same two. The edge then
moves by a few ps whatever the noise. The extracted afe's edges are slower. A scratch copy of the
sign-off run's deck at ss with the pulses' step at 100 ps gave 219.4 ps against its 221.9 ps at 500 ps,
and the run took 970 s against 306 s, one core each. A schematic figure from this bench is therefore a guide at
most, and only at corners where hit's edge spans several time steps.

The same three corners on the extracted afe, by the same command without --schematic on the working
tree's build/gds/afe.gds, took the 6.25 ns step for bands of 15.8 to 17.8 MHz and static cases of 16.7
to 21.6 us. They took 313 to 321 s a corner, where the fixed 4 ns step took 502 to 549 s with five
corners at once (see Cost below).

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
30 to 40 ns after the crossing.

The disc of this change keeps its circuit and takes a lighter mirror, a gain stage of two fingers and a
compact layout (doc/disc.md). `signoff run signoff/afe.toml` on the design files of the commit that
brings this text gives:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps | 179.1 | 221.9 | 140.4 | 165.7 | 221.9 |
| jitter_calc_ps | 94.6 | 103.5 | 84.1 | 93.9 | 95.7 |
| jitter_ps over jitter_calc_ps | 1.89 | 2.14 | 1.67 | 1.76 | 2.32 |
| disc_jitter_ps | 19.6 | 23.1 | 15.3 | 20.4 | 20.8 |
| noise_static_mv | 1.806 | 1.819 | 1.765 | 1.811 | 1.796 |
| noise_ac_mv | 1.848 | 1.831 | 1.829 | 1.853 | 1.834 |
| disc_noise_mv | 0.392 | 0.419 | 0.338 | 0.412 | 0.409 |
| slope_mv_ns | 19.98 | 18.14 | 22.13 | 20.21 | 19.64 |
| disc_delay_ns | 20.5 | 22.7 | 18.4 | 19.7 | 20.8 |
| disc_gain | 18,850 | 23,270 | 14,465 | 20,088 | 8,798 |
| residue_mv | 4.01 | 2.97 | 3.89 | 3.54 | 4.52 |
| csa_band_mhz | 17.8 | 17.8 | 15.8 | 17.8 | 17.8 |
| step_ns | 6.25 | 6.25 | 6.25 | 6.25 | 6.25 |
| static_us | 18.3 | 21.3 | 16.5 | 17.8 | 18.8 |
| jitter_ps predicted by the sizing | 189.8 | 247.6 | 132.0 | 179.9 | 199.5 |

The spread fell by 38 % at ss and 44 % at ff, and is 1.7 to 2.3 times noise over slope. The row's
100 ps is missed at every corner, and afe:spec:jitter stays on signoff/pending with 221.9 ps at ss and
fs. The disc decides 18 to 23 ns after the crossing, where it took 32 to 40.

Two other sizings of the same search were signed off on the way, each on its own layout (scratch runs
of the working tree). A mirror at 2 um with a gain stage of one finger gave 172.2 to 293.7 ps, and the
design's mirror with a gain stage of one finger 171.7 to 274.2 ps. The sizing ranks the three within
5 % of each other. A spread over 50 pulses has a standard error of 10 %, so some of that difference is
the draw of the noise.

## Hand calculation at tt

We take the CSA's output noise from the noise bench, the ENC of 147.3 e- at 12.85 uV per electron,
which is 1.893 mV from 1 kHz to 10 GHz. The static case's band in that run, 53 kHz to 125 MHz with
its 4 ns step, leaves out about 1 % of that power. The disc's input-referred noise at its trip point
is flat at about 84 nV/sqrt(Hz) from 1 to 10 MHz. Over 1/(2 x 35.4 ns) = 14.1 MHz that gives
sqrt(7.06e-15 x 14.1e6) = 0.316 mV. The slope where csa_out crosses the threshold is 20.4 mV/ns
(19.6 mV/ns in the noise bench, which takes it 5 mV higher, at a quarter of the step).

    jitter_calc = sqrt(1.893^2 + 0.316^2) mV / 20.4 mV/ns = 1.919 / 20.4 ns = 94.1 ps

The bench prints 93.5 ps. The static case agrees with .noise to under 1 % at every corner.

## Why the spread is twice noise over slope

Noise over slope holds for a comparator that decides at the instant its input crosses the threshold.
Our disc does not. A 2 fC signal peaks only 100 mV (ss) to 125 mV (tt) past the 0.5 fC level and has
flattened within about 8 ns of the crossing. The disc's first node, load_vth, rests near ground and
integrates the pair's difference current until it reaches the gain stage's threshold, about 0.55 V
higher, so the decision gathers csa_out's noise over the whole climb. In the first sign-off runs the
climb took 35 ns, because the mirror's 330 fF of gate slowed the copy of MP1's current, and the spread
was 3.0 to 4.3 times noise over slope. In a noiseless 2 fC run at ss on that netlist csa_out rose 18.4
mV/ns at the threshold, 7.1 mV/ns 70 mV past it and 4.8 mV/ns 80 mV past it, and the spread at ss,
425.9 ps for 1.88 mV of noise, matched an effective slope of 4.4 mV/ns.

Two runs at tt with 12 pulses on that first disc, one with each source held at zero, split the spread.
They ran in a scratch folder on the extracted afe of the sign-off run, with an earlier form of the deck
that held 1 us of static case and the pulses in one transient. The CSA's noise alone gave 210 ps and
the disc's alone 115 ps, against 92 and 15.5 ps of noise over slope.

The disc of this change climbs in about 20 ns, a quarter of it the mirror's pole, and gathers less. The
sizing now predicts the spread from the decision itself (predict.decision, doc/disc.md): it integrates
the pair's current onto load_vth, takes the response of that integral to the input at every earlier
time as a kernel, and passes the CSA's noise and the disc's own through it. On a ramp the kernel gives
noise over slope whatever the node, so the prediction tends to noise over slope when the decision is
fast. It predicts 132.0 to 247.6 ps, 0.90 to 1.12 of the bench.

The stand-in tests/cases/afe_noisy.spice shows that the bench itself follows noise over slope when the
comparator decides within 2 mV. With seed 1 it gives 217 ps against 181 ps, and the seeds 2 to 9 gave
157 to 206 ps (mean 182 ps) in runs of the bench on the stand-in at commit 8fa689b.

Meeting the row needs the decision to end while csa_out is still steep. With the power held at 6 uW
the way there is capacitance. The layout puts 25 fF of wiring on load_in and 18 fF on load_vth, and the
pair's and the mirror's own capacitance about as much again. A diode-loaded first stage on nearly no
wiring decided in 11 ns and spread 1.5 times noise over slope in a scratch study, at three times the
offset (doc/disc.md, attempt 9). The compact floorplan, with the trim DAC placed, is where the wiring
comes down (architecture section 11).

## The project's checks

`python3 -m whittle jitter` reads the jitter bench's figures from the sign-off run at every corner of
the specification and holds them to three checks (whittle/jitter.py, tests/test_jitter.py). A check
that fails at any corner must stand on signoff/pending as whittle:jitter:NAME, and one that passes at
every corner must not. CI runs it after the sign-off.

| check | holds | on the run of this change |
|---|---|---|
| static_noise | noise_static_mv within 10 % of noise_ac_mv | passes, 0.965 to 0.993 |
| noise_over_slope | jitter_ps within 25 % of jitter_calc_ps | fails, 1.67 to 2.32, listed |
| disc_noise | disc_noise_mv above zero and disc_gain at least 100, so the disc's noise was taken at its trip point | passes, gains 8,798 to 23,270 |

`python3 -m whittle predictions` (whittle/predictions.py) holds the sizing's jitter_ps to the bench's at
every corner, within 25 %. On this run it passes at 0.90 to 1.12.

The bench's arithmetic is tested on the stand-in against hand values (tests/test_benches.py): the
CSA's noise from 4kT x 5 MOhm through two poles and its statistical band, the disc's from 4kT x 1 MOhm
over 1/(2 delay), the delay, the gain at the trip point and the slope. Two runs with seed 1 give equal
jitter_ps, and seed 2 a different one. Bands on the .noise points either side of 1/(8 x 4 ns) give
steps of 4 and 3.125 ns. A band on the point just past 1/(8 x 2 ns), beyond the shortest step, gives no
jitter_ps, and the point below it does. A train in which some pulses find no edge gives none, and
neither does a dead output.

## Cost

The first form of the bench, with the 4 ns step, took 502 to 549 s a corner with five corners at once on
the 8-core machine, and about 2.6 ms a time point with KLU. On 2 cores the spec check took 1559 s at
commit f48e593, against 942 s at 151ddb8 before the bench. With the step from the band, the extracted
afe takes 6.25 ns, and a corner took 313 to 321 s (above). The README gives the whole of .ci/run on 2
cores.
