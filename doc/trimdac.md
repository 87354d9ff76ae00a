# trimdac: the 4-bit threshold trim DAC

Schematic `xschem/trimdac.sch`, sizes `xschem/trimdac.tcl` and `design/trimdac.json` (both written by
`whittle size trimdac`), layout `whittle/layout/trimdac.py`, bench `benches/dac.sp`. References: CHIPIX65
demonstrator paper, section 2.2 (the asynchronous front end corrects its threshold dispersion in the pixel
with a 4-bit current-steering DAC) and section 2.1 (its global bias DACs take thermometer-coded MSBs for
their DNL, at the cost of area).

## Circuit

trimdac moves the discriminator's trip point by steering a differential current into the disc's two load
nodes (architecture section 3.3). Each bit k holds 2^k equal PMOS current sources, and its switch pair sends
the bit's current to outp when the code bit is set and to outn when it is clear. Every unit is always on, so

    I(outp) - I(outn) = (2 code - 15) Iu

and the trim is bipolar: codes 7 and 8 lie one unit either side of zero (DR-6). The 15 Iu that the DAC adds
to the two loads together do not depend on the code.

![trimdac schematic](trimdac_schematic.svg)

| block | devices | what it does |
|---|---|---|
| reference | MUR (diode, the itrim port) | six units, so that each unit carries a sixth of itrim |
| units | MU0 to MU3 | 1, 2, 4 and 8 units, gates on itrim, drains on unit0 to unit3 |
| cascodes | MC0 to MC3, gates on vss | hold the units' drains about one VSG above ground and keep the unit nets off the outputs |
| switch pairs | MSP0 to MSP3 (to outp), MSN0 to MSN3 (to outn) | steer each bit's current, gates on the code and its complement |
| inverters | MPI0 to MPI3, MNI0 to MNI3 | the complement of each code bit |

| port | what it is |
|---|---|
| vdd, vss | supply and ground |
| itrim | the reference current, 0.1 uA drawn out of the pin |
| code0 to code3 | the trim code, code3 the MSB, 0 or vdd |
| outp, outn | the differential output, to the disc's load nodes (about 0.6 V) |

The units are PMOS sources from vdd, so the DAC adds current to the disc's NMOS loads and never starves
them. A cascode's gate at ground is the cheapest bias there is: the cascode's source, and so every unit's
drain, settles one VSG above ground (0.8 to 1.0 V), where the units keep 0.8 to 1.0 V across them, and the
cascode's own drain sits at the load node with 0.21 to 0.41 V to spare. No bias branch draws current for
it. The switches are nfets, because their sources sit at the load nodes' 0.6 V, where a PMOS switch with its
gate at ground would not turn on.

A switch whose gate is at a rail is in triode, so the node above it belongs to the load it feeds (DR-27). The
cascode puts that node at the cascode's drain, a few fF of the steering periphery, instead of the unit
array's drains and wiring, 11.5 to 30.5 fF a bit on the extracted cell.

### Why itrim is a constant current

The trip moves by 2 Iu / gm a code, where gm is the disc pair's at its fixed tail current. gm rises from
15.9 uS at ss (85 C) to 19.0 uS at ff (-40 C) (design/afe.json), while the untrimmed threshold in mV hardly
moves, so with a constant Iu the span in sigmas falls by 1.2 from ss to ff. The plan asks the benches to drive
itrim with a current proportional to absolute temperature, so that the LSB follows gm (DR-26). That current
falls to 233 / 358 of its ss value at ff, the opposite way to gm, and the LSB in mV would shrink by 0.54
instead of 0.84. With the span set at ss the range would cover about +-1.5 sigma at ff, and 5 of the row's 40
samples would be expected past it, against 0.8 with a constant current. A current that followed gm would
have to rise about 20 % from ss to ff. We therefore drive itrim with a constant current, as iref and idisc
are, and hold the clipping with a share of its own (below). The trim bench (architecture item 12) judges
the span at tt, ss and ff.

## Sizing (`whittle size trimdac --bits 4`)

`whittle size trimdac` reads the sized channel (design/afe.json: the pair's gm, the gain and the untrimmed
threshold's sigma at each corner, and the disc's load voltage) and the Pelgrom fit of pfet_01v8 in
build/tables, and writes design/trimdac.json, xschem/trimdac.tcl and cells/trimdac.spice
(whittle/size/trimdac.py, predictions in whittle/predict.py).

**Span.** Sixteen levels over +-2.7 sigma leave the least error a uniform trim can, 0.107 sigma (the
Gaussian's best 16-level step is 0.335 sigma, architecture section 3.3). At ss the untrimmed sigma is
550.9 e- at 67.69 mV/fC, 5.97 mV at the disc's input, so the wanted Iu is
2.7 x 5.97 mV x 15.91 uS / 16 = 16.0 nA. With 0.1 uA into itrim the reference takes the even number of
units whose unit current comes nearest, six (16.7 nA, a span of 2.81 sigma). Even, because the reference's
units pair up round the array's centre.

**Unit.** One unit's relative current error is sqrt((gm/ID x AVT)^2 + Abeta^2) / sqrt(2 W L), with the
fit's AVT of 8.0 mV um and Abeta of 0.15 % um (pfet_01v8, a pair's difference). The MSB step (code 7 to 8)
trades eight units for seven, and with the LSB taken from the end points its DNL has a sigma of
sqrt(7 (16/15)^2 + 8 (14/15)^2) = 3.86 units' sigmas, the largest of the fifteen steps. The sizing holds
3.7 of those sigmas inside the row's 0.5 LSB at every corner (the room for the draw of architecture section
3.5, DR-28), and takes the least gate area that does so: two fingers of 3 um by 2 um. The units run in weak
inversion, where gm/ID is 17 to 21 and area is the only lever. At ff (-40 C) gm/ID is highest and the room is
least.

**Cascodes.** The shortest cascode (one finger of 1 um a unit, 0.5 um long) whose VSG stands at least
0.13 V (4 kT/q with the margin of 1.3) above the disc's load at every corner.

The sizing's report:

| share | bound | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| dac_dnl, 3.7 sigma of the MSB step | <= 0.5 LSB | 0.426 | 0.404 | 0.491 | 0.423 | 0.427 |
| trim_clipping, samples of 40 expected past the span | <= 1 | 0.38 | 0.20 | 0.83 | | |
| dac_headroom, cascode VSG over the load | >= 0.13 V | 0.31 | 0.22 | 0.41 | 0.41 | 0.21 |
| dac_power | <= 0.8 uW | 0.63 | 0.63 | 0.63 | 0.63 | 0.63 |

| figure | tt | ss | ff |
|---|---|---|---|
| unit's gm/ID | 18.2 | 17.3 | 21.0 |
| unit's sigma | 2.98 % | 2.83 % | 3.43 % |
| trip step a code | 1.96 mV, 164 e- | 2.10 mV, 193 e- | 1.75 mV, 133 e- |
| span | +-2.60 sigma | +-2.81 sigma | +-2.31 sigma |
| threshold left after trim | 54.6 e- | 59.6 e- | 53.9 e- |

The threshold left after trim is the residual of a Gaussian of the predicted untrimmed sigma through
these sixteen levels, clipping included. It passes the 46 e- share at every corner because the untrimmed
sigma (550.9 e- at ss) passes its 430 e- share (whittle:miss:threshold). Sized for an untrimmed sigma at the
share, the same rule leaves 0.107 of it, 46 e-.

The sizing's predicted trip step holds against a second simulation. `tests/test_trimdac_size.py` runs the
committed disc with the committed trimdac on its loads (outp on load_vth, outn on load_in), finds the trip
point at codes 0 and 15 by a DC sweep of vth, and holds the mean step within 25 % of design/trimdac.json.
Run here on the final netlists: 1.970 mV against 1.957 predicted at tt, 1.800 mV against 1.751 at ff, and
the trip rises with the code. Codes 7 and 8 put the trip at 0.6192 and 0.6212 V with in at 0.62 V.

## Layout

![trimdac layout](trimdac_layout.png)

The 21 units (six of MUR, eight of MU3, four of MU2, two of MU1 and MU0) stand on a grid of three rows of
seven, each row one diffusion whose units share their source columns, with a dummy gate at each row's ends
and a whole dummy row above and below, so every unit sees the same neighbours. MU0 takes the centre and
every other group lies in pairs mirrored through it, so each group's centroid is the array's centre, and the
pairs are spread so that no two units of one group touch (`whittle/layout/trimdac.py`, tested in
`tests/test_layout.py` for these counts, for the planted fault's and for two other unit shapes). An ntap
ring closes round the array, with short ntaps under each row for Magic's latch-up rule. Each row's drains
rise to a band of tracks above it, and the unit nets leave the ring downward in met2.

Below the ring each bit is a slice: its cascode stands upside down right over its switch pair, and a
2.9 um wire joins the cascode's drain to the pair's shared strap, so the steer net is short. The slices run
bits 2, 0, 1 and 3 from left to right, with outp and outn as two rails under the pairs. The inverters sit in
a small channel cell of their own to the left. The cell is 39.9 um by 49.2 um (1961.8 um2 in signoff's
figures).

### What the outputs carry

A switch that is on joins its steer net to the output, and the cascode keeps the unit array's nets behind
it (DR-27). An AC run at 1 MHz on the extracted cell (`signoff run signoff/afe.toml --only pex` on this
layout, outp and outn held at 0.6 V) gives the capacitance into each output:

| code | tt outp | tt outn | ss outp | ss outn |
|---|---|---|---|---|
| 0 | 3.0 fF | 15.2 fF | 3.1 fF | 16.0 fF |
| 7 | 10.6 fF | 7.6 fF | 11.1 fF | 8.0 fF |
| 8 | 8.4 fF | 9.8 fF | 8.8 fF | 10.3 fF |
| 15 | 16.1 fF | 2.1 fF | 16.8 fF | 2.3 fF |

With every extracted capacitor deleted, the same run gives 11.0 fF on outp at code 15 at tt: the cascodes'
drains and gate overlaps and the switches' junctions. The steer nets' wiring is 0.8 to 2.7 fF each. The
unit nets behind the cascodes carry 11.5, 15.5, 29.2 and 30.5 fF of wiring, and would sit on the outputs
without them. The first periphery, a channel of met1 tracks, gave 30.1 fF at code 15, with steer nets of
5.0 to 7.4 fF. The disc is still sized with 3 fF on each load node, so the placement (the plan's item 9,
second part) reads the DAC's figure from the sized DAC (whittle:size:dac_drain).

## The dac bench

`benches/dac.sp` holds trimdac alone, extracted. It draws 0.1 uA out of itrim, holds outp and outn at 0.6 V
and finds the operating point at each code from 0 to 15 in turn, with four behavioural sources that give the
code's bits. It prints:

| figure | what it is |
|---|---|
| dnl_lsb | the largest \|step / LSB - 1\| of the fifteen steps, the LSB from the end points |
| inl_lsb | the largest \|(D(c) - D(0)) / LSB - c\| |
| monotonic | 1 when every step moves the same way, else 0 |
| lsb_na | the LSB current, 2 Iu |
| dnl_msb_lsb | the signed DNL of the 7 to 8 step |

A code that was not run, an operating point that failed, or an LSB of zero divides by zero in the deck and
voids the run, so no figure reads 0. `tests/test_dac_bench.py` holds the measures against ideal stand-ins:
a DNL of 0.52 and 0.48 on the MSB step in each sign, a falling step in a rising DAC and a rising step in a
falling one, unequal errors on two steps in both orders, a loop that misses a code and a point that fails.

The bench began as one DC sweep of the code. On the extracted cell a sweep starts each point from a
prediction off the last two points, and at a step of the code that start failed in 96 of the 200 runs of
the sign-off of 5c11039, which then fell back to gmin stepping. Sixteen operating points, each started
afresh, give the same figures within 2e-6 LSB. Tried side by side on that run's extracted netlist with
seeds 1 to 8 at the five corners, they fell back in 3 of 40 runs against 20 for the sweep, in about two
thirds of the sweep's time. In the sign-off of b940f59 they fell back in 13 of the bench's 200 runs and in
none of the dac_msb_halved fault's 200, where the sweep had fallen back in 145 (README gives the times).

`python3 -m whittle predictions` holds the sizing's sigma of the MSB step against the sample sigma of
dnl_msb_lsb over the bench's 40 samples at tt, ss and ff, within 25 %.

## Sign-off

trimdac is a cell of its own in `signoff/afe.toml`, with DRC, LVS and extraction beside csa, disc and afe,
and the dac bench on its extracted netlist at 5 corners x 40 samples. In the sign-off runs of ed6776a and
of b940f59 (`.ci/run` on clean clones, 2026-12-22, the second with the bench's operating points) DRC and
LVS pass, and both rows pass at every corner with the same figures:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dac_dnl, largest of 40 samples | 0.272 LSB | 0.264 LSB | 0.314 LSB | 0.272 LSB | 0.272 LSB |
| inl_lsb, largest of 40 samples | 0.159 LSB | 0.154 LSB | 0.183 LSB | 0.159 LSB | 0.159 LSB |
| dac_monotonic | 1 in all 40 | 1 in all 40 | 1 in all 40 | 1 in all 40 | 1 in all 40 |
| lsb_na, mean | 33.36 nA | 33.47 nA | 33.19 nA | 33.30 nA | 33.42 nA |
| dnl_msb_lsb, sigma of 40 samples | 0.138 | 0.134 | 0.160 | 0.138 | 0.138 |

The row's 0.5 LSB holds with 0.19 LSB to spare at ff, the worst corner, where sample 34 has the largest
DNL of every corner. The mismatch, not the corner, sets the figure, so the same sample leads everywhere.

The sample sigma of the MSB step is 1.20 times the sizing's 0.115 LSB at tt, 1.22 times its 0.109 at ss
and 1.20 times its 0.133 at ff. `python3 -m whittle predictions` holds it within 25 %. A second simulation
shows that the 40 samples drew high rather than the sizing low. benches/dac.sp run outside the sign-off on
that run's extracted netlist (build/signoff/afe/netlists/trimdac.spice) at tt with seeds 1 to 200 gives
0.1152 LSB, and on cells/trimdac.spice 0.1130. A 40-sample sigma moves by about 11 % from draw to draw,
so the draw's 1.20 lies about 1.7 of those above the 200 samples' figure.

The planted fault dac_msb_halved (`tests/faults/dac_msb_halved.patch`) halves MU3 in the sizing, the
netlist and the layout alike, so the MSB carries four units instead of eight. spec:dac_dnl catches it in
every one of the 200 samples, with DNL from 4.84 to 5.46 LSB (5.46 at ff sample 12).
