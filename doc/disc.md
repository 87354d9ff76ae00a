# disc: discriminator

Schematic `xschem/disc.sch`, sizes `xschem/disc.tcl` and `design/afe.json` (both written by
`whittle size afe`), layout `whittle/layout/disc.py`. References: Timespot1 characterisation paper,
section 3.1 (a two-stage open-loop discriminator, a differential first stage and a single-ended gain
stage; its offset compensation by AC coupling is not used here, DR-18); CHIPIX65 demonstrator paper,
section 2.2 (the asynchronous front end's threshold adjusted in the pixel by a 4-bit current-steering
DAC).

## Circuit

The disc is the two-stage open-loop comparator of architecture section 3.2. A PMOS pair (MP1 on in,
MP2 on vth) with an NMOS mirror load (MN3, the diode, and MN4) drives a common-source stage (MN5 with
the current source MP5), and an inverter (MP6, MN6) gives the rail-to-rail output. out goes high while
in is above vth, so a hit starts when csa_out rises through the threshold and ends when the
Krummenacher discharge brings it back.

![disc schematic](disc_schematic.svg)

| block | devices | what it does |
|---|---|---|
| reference | MPB (diode, the idisc port) | one finger of 1 um at L = 2 um, which the tail and MP5 copy finger for finger |
| tail | MPT | the pair's current, a whole number of MPB's fingers |
| input pair | MP1, MP2 (pfet_01v8_lvt, bulk on the tail) | compares csa_out with vth |
| mirror load | MN3, MN4 | turns the pair's difference into load_vth, the first stage's output |
| gain stage | MN5, MP5 | lifts the gain, drive swings from rail to rail |
| output | MP6, MN6 | the digital hit |

The pair is pfet_01v8_lvt because no other device of the kit fits the input's common mode. csa_out
rests at vbl (0.6 V) and the threshold sits about 40 mV above it. From the tables at gm/ID 12 to 16
and L of 1 to 2 um, pfet_01v8 needs a VSG of 0.96 to 1.20 V, which puts the tail at 1.6 to 1.84 V and
leaves no room for the tail device at ff. The nfets need a VGS of 0.50 to 0.66 V, which leaves the
tail node between 0 and 0.15 V. pfet_01v8_lvt needs 0.2 to 0.4 V, and its tail sits near 0.9 V. Its
mismatch is the worst of the four devices (AVT 13.8 mV um for a pair, against 5.5 for nfet_01v8, in
build/tables/pelgrom.csv), which is why the offset share is out of reach (below). The pair's bulk is
its tail, in an nwell of its own, so the body effect does not raise its VSG, and the tail follows the
input, which halves the gate's capacitance to source and bulk.

The disc has a supply of its own (vdd_disc in afe) and a reference of its own (idisc). The output's
edges then do not kick the CSA's supply, and the pulse bench tells the CSA's power share from the
channel's. All bias currents are mirrors of the idisc port, as every current of the CSA is a mirror of
iref.

load_in and load_vth are the pair's two load nodes. The trim DAC will steer its differential current
into them (architecture section 3.3). They are ports of disc and stay open in afe until trimdac is
placed.

## Symbol and ports

| pin | side | direction | use |
|---|---|---|---|
| in | left | in | the CSA's output, DC-coupled (DR-18) |
| vth | left | in | threshold voltage |
| out | right | out | hit, high while in is above vth |
| vdd | top | inout | the disc's supply |
| vss | bottom | inout | ground, every NMOS body |
| idisc | bottom | inout | reference current drawn out of the pin through the diode MPB |
| load_in | bottom | inout | the load of MP1 (MN3's diode), for the trim DAC |
| load_vth | bottom | inout | the load of MP2 (the first stage's output), for the trim DAC |

The channel's top cell, xschem/afe.sch, holds csa and disc. csa's out drives disc's in directly.

![afe schematic](afe_schematic.svg)

| afe port | cell and pin | use |
|---|---|---|
| in | csa in | sensor input |
| csa_out | csa out, disc in | the CSA's output, labelled in the top cell so that benches can probe it |
| vdd | csa vdd | the CSA's supply |
| vss | csa vss, disc vss | ground |
| iref | csa iref | the CSA's reference current, 2 uA drawn out of the pin |
| vbl | csa vbl | baseline voltage, 0.6 V |
| vdd_disc | disc vdd | the disc's supply |
| vth | disc vth | threshold voltage |
| idisc | disc idisc | the disc's reference current, 0.5 uA drawn out of the pin |
| hit | disc out | the channel's digital output |

## Sizing (`whittle size afe`)

`whittle size afe` sizes the disc after the CSA, from the CSA's predicted gain and slope at each
corner. The candidates cover the pair's length (0.5 to 2 um) and fingers (2 to 32, even, since the
layout draws each device as two halves), the mirror load (1 to 16 fingers at 2 or 4 um), and the tail
and second stage as 1 to 5 and 1 to 3 fingers of MPB. Each candidate is predicted at all five corners
(whittle/size/disc.py and whittle/predict.py), and the least power that keeps every share wins.

| share | bound | from |
|---|---|---|
| disc_offset | <= 280 e- sigma at tt, ss and ff | the disc's part of the untrimmed threshold (400 e-), through the CSA's gain |
| disc_jitter | <= 45 ps | the disc's own noise over the CSA's slope at the 0.5 fC crossing |
| disc_input | <= 15 fF | the load the CSA is sized for |
| disc_power | <= 6 uW | the disc's part of the 40 uW row |
| disc_delay | <= 1/1.3 of the 2 fC pulse's time over threshold | the edge must follow the crossing of a 2 fC pulse |
| disc_gain | <= 1/1.3 | the overdrive that swings the output, ten times over, against the 0.5 fC step |
| disc_headroom | >= 0.13 V | the pair's VSD (its VSG less the load's VGS, at vbl) keeps 4 kT/q times the margin |

| figure | prediction |
|---|---|
| offset | the pair's AVT on its area, the load's on its own referred by gm_load/gm_pair, and both current factors through the pair's ID/gm |
| input capacitance | half the pair device's gate capacitance to source and bulk, plus its gate-drain capacitance times 1 + gm_pair/(2 gm_load) |
| delay | the pair charges load_vth (MN5's gate and the drains) to MN5's VGS, integrating gm times the input's ramp while inside its linear range and slewing at the tail current past it; then MP5's current lowers drive to half the rail |
| noise | the pair's and load's drain-current noise over gm_pair squared, white over a band 1/(2 t) with t the time inside the linear range, and 1/f from 1 MHz up to that band |
| power | 1.8 V times the reference, tail and second-stage currents |

If no candidate keeps disc_input, the one with the least input capacitance that keeps the other
shares is taken, and the CSA is sized again with that load, then the disc behind it
(`disc.channel`). A test runs this path with a 5 fF load.

### The offset share is out of reach

The spec file lists disc_offset under `out_of_reach`, so the search takes the candidate with the least
offset that keeps every other share, then the least power. The offset falls as one over the square
root of the pair's area, and the input capacitance rises with it. Every fF on csa_out costs the CSA's
jitter (DR-14), and the channel's jitter row (100 ps) is the one row the offset must not break.

| attempt | what changed | predicted at ss |
|---|---|---|
| 1 | the offset share held, the disc free to load the CSA | pair 26 fingers at 1 um, 32.9 fF; the CSA sized again for it: channel jitter 99.0 ps (CSA 90.6, disc 40.0), offset 278 e- |
| 2 | pfet_01v8 pair | no operating point: the tail node above 1.6 V |
| 3 | nfet_01v8 or nfet_01v8_lvt pair | no operating point: the tail node under 0.15 V |
| the design | pfet_01v8_lvt within 15 fF, headroom share held, csa_out's wiring of the first csa and disc layout | pair 16 fingers at 0.7 um, 14.5 fF: offset 392 e-, channel jitter 100.8 ps |

Attempt 1 ran before the headroom share existed, on the csa's own wiring (21.9 fF on csa_out). Its
predicted jitter already leaves no room for extraction, which added about 10 % to the CSA's jitter in
the csa's signed-off run (doc/csa.md). The design's sizing carries the wiring of the first layout of
csa and disc (39.9 fF on csa_out, specs/pixel_afe.toml), and with it the channel's jitter is predicted
at 100.8 ps at ss, over the row's 100 ps: the CSA's own part (92.0 ps) is the most of it. The jitter
bench measures 426 ps at ss on the extracted afe, four times the prediction, because the disc's pair
gathers the input's noise past the threshold (doc/jitter.md). The offset's miss stands on
signoff/pending as whittle:miss:disc_offset. The trim absorbs it: the untrimmed threshold sigma
(baseline and offset in quadrature, about 500 e- at ss) sets the DAC's span, and a 4-bit trim over
plus and minus 3 sigma leaves about 0.115 of it, which the trim bench will judge.

## Sizes (xschem/disc.tcl)

| device | W (um) | L (um) | fingers | current (uA) |
|---|---|---|---|---|
| MPB | 1 | 2 | 1 | 0.5 (idisc) |
| MPT | 4 | 2 | 4 | 2.0 |
| MP1, MP2 | 16 | 0.7 | 16 (two halves of 8) | 1.0 each |
| MN3, MN4 | 8 | 4 | 8 | 1.0 each |
| MP5 | 1 | 2 | 1 | 0.5 while hit is high |
| MN5 | 1 | 0.5 | 1 | |
| MP6, MN6 | 1, 0.42 | 0.15 | 1 | |

The disc draws 2.5 uA at rest (the reference and the tail, 4.5 uW) and 3.0 uA while hit is high
(5.4 uW), which the power prediction counts throughout.

## Layout

whittle/layout/disc.py draws the disc with the channel router of the csa: nfets in a row below a
channel of met1 tracks, pfets above it. The pair sits in its own nwell (the tail net) as four equal
halves in the order MP1A MP2A MP2B MP1B, so both devices share one centroid. Every half has a dummy
gate at each end, so each half sees the same neighbours, and the stubs of the right-hand halves are
placed as the mirror image of the left-hand ones, so in and vth see the same wiring. The schematic
keeps one MP1 and one MP2, and LVS merges each device's halves. MN3 and MN4 sit side by side.

The afe cell places the disc to the right of the csa with their vss tracks at one height, joins csa
out to disc in and the two vss tracks with met1 in the top cell, and labels all ten ports there on
their tracks.

## Benches

The pulse bench (benches/pulse.sp) runs three transients on one netlist. The first, 0.5 fC with vth
above every peak, gives the nominal threshold, the peak of csa_out. The second, 2 fC with vth at that
level, gives the sensitivity, the CSA's supply power, its baseline and disc_delay_ns, the time from
csa_out's crossing of the threshold to hit's rise through half the supply. The third, 10 fC, gives
tot_10fc_ns, the width of hit between its crossings of half the supply, power_uw, the whole channel's
supply at rest (vdd and vdd_disc, the two reference currents included, since both are drawn from the
supplies), and disc_power_uw, vdd_disc's part. A hit that never rises or never falls leaves no figure.

The offset bench (benches/offset.sp) carries the rows with mismatch, in one transient per sample. A
2 fC pulse at 20 ns gives the sample's own gain per electron, the baseline (csa_out less vbl) and the
CSA's supply power. From 150 ns vth ramps from vbl - 100 mV to vbl + 100 mV in 2 us and back. The trip
point is the mean of vth where hit falls on the way up and where it rises on the way down, so the disc's
delay cancels, and disc_offset_e is that point less csa_out, over the gain per electron. A DC sweep of
vth would be the plain way, but on the extracted netlist every point of it needed gmin stepping (over 15
minutes a sample), while the transient takes about 11 s of one core.

tests/test_benches.py holds both benches to stand-ins with hand values: the channel's power (1.8 V
times 2.5 uA) and the disc's (1.8 V times 0.5 uA), the 50 mV threshold of 0.5 fC on 10 fF, a time over
threshold of 190 ns from a 50 nA discharge of 10 fC down to the 0.5 fC level, a comparator 3 ns late
(disc_delay_ns 3.0, and no offset from the two ramps), a comparator 2 mV off (-128 e- at 15.6 uV per
electron), and no figure from a hit that never rises, never falls or never trips.

## Predictions beside simulation

tests/test_disc.py runs the committed disc alone (cells/disc.spice) with in and vth at 0.62 V, and
holds the sizing's predictions within 25 % (architecture section 1). MP1's gm comes from an .op, the
offset from the trip points of 40 mismatch samples (seeds 0 to 39, `mc_source`, a DC sweep of vth).

| corner | MP1 gm predicted (uS) | simulated | offset sigma predicted (mV) | simulated, 40 samples |
|---|---|---|---|---|
| tt | 17.03 | 16.87 | 4.27 | 4.01 |
| ss | 15.91 | 15.94 | 4.25 | 3.97 |
| ff | 19.04 | 18.68 | 4.28 | 4.10 |

The figures are those of the test's decks on the committed design, run at the commit that brings this
text. Predicted gm lies within 2 % and the offset within 7 %, so whittle:predict:offset has left
signoff/pending. The offset hardly moves with the corner, since the kit's mismatch is in the threshold
alone and the pair and load stay near weak inversion at every corner.

## Signed-off figures (extracted RC netlist of afe)

From `signoff run signoff/afe.toml` on the design files of the commit that brings this text, verdict
SIGNOFF OPEN. DRC (KLayout deck and Magic) passes for csa, disc and afe, LVS matches 10 devices and 8
ports in disc and 33 devices and 10 ports in afe, and PEX puts 136.4 fF of wiring in disc and 451.6 fF
in afe. The disc is as before; the csa of this commit is described in doc/csa.md.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pulse.power_uw (specification) | <= 40 uW | 30.1 | 30.6 | 29.0 | 29.8 | 30.3 |
| pulse.tot_10fc_ns (specification) | <= 300 ns | 278.0 | 285.9 | 284.4 | 291.5 | 265.6 |
| disc_power (own row) | <= 6 uW | 4.49 | 4.49 | 4.48 | 4.48 | 4.50 |
| disc_offset (own stretch row, 40 samples) | <= 280 e- sigma | 280.1 | 339.5 | 232.7 | | |
| pulse.disc_delay_ns (printed) | | 35.6 | 39.9 | 32.1 | 34.9 | 34.9 |
| pulse.threshold_mv (printed) | | 36.1 | 31.3 | 41.7 | 36.2 | 35.9 |
| afe.width_um, afe.height_um (stretch) | <= 55, <= 30 | 196.4, 33.6 | | | | |

The power and time-over-threshold rows of the specification are met at all five corners and have left
signoff/pending, as have whittle:cell:disc and whittle:predict:offset. The disc's offset in electrons
follows the CSA's gain: 3.7 mV sigma on the extracted afe at each of the three corners (4.3 predicted,
4.0 in the disc alone), over 12.7, 10.3 and 15.8 uV per electron at tt, ss and ff. Its mean is -1.7 mV.
The same disc gave 4.6 mV in the run before the csa's change: the extraction numbers its devices anew
when the layout changes, so the 40 samples draw anew, and a sigma of 40 samples scatters by about 11 %
(doc/csa.md has the same for the supply power). The miss stands as whittle:miss:disc_offset, out of
reach (above).

The disc is two to three times slower than predicted (32 to 40 ns from the threshold's crossing to
hit, against 12.8 to 15.2 ns). The prediction counts the devices' capacitance on load_vth, but the
layout adds 23 fF of wiring there and 51 fF on load_in: the mirror load's eight fingers at 4 um and
the four halves of the pair stretch both rows over 70 um. The hit still follows every crossing. Its
width at 10 fC runs 36 to 62 ns past the sizing's time over threshold (about 230 ns at every corner),
which counts neither edge's delay. The miss stands as
whittle:miss:disc_delay, and the disc's input capacitance, which no bench measures yet, as
whittle:check:disc_input.
