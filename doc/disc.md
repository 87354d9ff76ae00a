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
rests at vbl (0.6 V) and the threshold sits about 40 mV above it. That 0.5 fC threshold is nominal, with
vth at the peak that a 0.5 fC pulse gives on csa_out. The disc decides 18 to 23 ns after csa_out crosses
vth (below), and a pulse that barely clears vth has fallen back by then, so a charge a little above
0.5 fC does not fire, and the least charge that fires lies well above 0.5 fC. From the tables at gm/ID 12 to 16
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

## How the disc decides

At rest csa_out sits at its baseline, 31 to 42 mV under vth, so MP1 carries more of the tail than MP2.
MN4 copies MP1's current and pulls load_vth down until it falls into triode, about 80 mV over ground at
ss, and MN5 is off. When a pulse lifts csa_out through vth the pair tips the other way. MP2's current
now exceeds MN4's copy of MP1's, and the difference charges load_vth up to MN5's threshold, about 0.7 V
at ss. MN5 then pulls drive down against MP5's 0.5 uA, and the inverter raises hit.

Two things set the time from the crossing to hit. load_vth integrates the pair's difference current,
and it has to climb about 0.64 V before MN5 acts. MN4's copy of MP1's current follows load_in through a
pole, load_in's capacitance (MN3's and MN4's gates, the pair's drains and the wiring) over MN3's gm, so
for a few ns after the crossing MN4 still sinks the current that MP1 carried before it. While load_vth
climbs, csa_out flattens, and noise on csa_out moves the time at which the integral reaches MN5's
threshold by more than it would at the crossing. That is the spread over noise over slope which the
jitter bench measures (doc/jitter.md).

The figure shows the three nodes after a 2 fC pulse at ss on the extracted afe of the sign-off run
named in its first line. csa_out crosses the 0.5 fC level at 22.6 ns and has climbed three quarters of
the way to its peak, 105 mV past the level, 8 ns later. load_vth leaves its rest at the crossing and
reaches MN5's threshold about 22 ns after it, and hit rises at 45.2 ns.

![csa_out, load_vth and hit after 2 fC at ss](disc_decision.svg)

doc/disc_decision.py draws it: `python3 doc/disc_decision.py --run "NAME OF THE RUN"` runs the pulse
bench's sources on the netlist of the last sign-off (build/signoff/afe/spec/pulse/ss/cells.spice) and
writes doc/disc_decision.svg, which names the run in its first line. load_vth is the afe's node net2,
where the disc's load_vth port waits for the trim DAC.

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

`whittle size afe` sizes the disc after the CSA, from the CSA's predicted gain, slope and noise at each
corner. The candidates cover the pair's length (0.5 to 1.5 um) and fingers (4 to 32 in steps of 4, even,
since the layout draws each device as two halves), the mirror load (1 to 8 fingers at 0.5 to 4 um),
MN5 (one or two fingers at 0.5 um), and the tail and MP5 as 1 to 5 and 1 to 3 fingers of MPB. A
candidate whose supply alone passes the power share is dropped unpredicted. Each other candidate is
predicted at ss first and at the other corners while it keeps the hard shares (whittle/size/disc.py and
whittle/predict.py).

| share | bound | from |
|---|---|---|
| channel_jitter | <= 76.9 ps | the jitter row's 100 ps over the margin of 1.3: the channel's spread, as the jitter bench measures it |
| disc_offset | <= 280 e- sigma at tt, ss and ff | the disc's part of the untrimmed threshold, through the CSA's gain |
| threshold_sigma | <= 430 e- sigma at tt, ss and ff | the CSA's baseline and the disc's offset together, which a 4-bit trim must bring to 46 e- (architecture section 3.5, DR-21) |
| disc_jitter | <= 25 ps | the disc's own noise through the decision, over the CSA's slope at the crossing |
| disc_decision | <= 1.25 | the channel's spread over its noise over slope at the crossing (DR-19) |
| disc_pole | <= 1 | load_in's pole over the CSA's rise: the mirror follows MP1's current at least as fast as csa_out moves |
| disc_input | <= 15 fF | the load the CSA is sized for |
| disc_power | <= 6 uW | the disc's part of the 40 uW row |
| disc_gain | <= 1/1.3 | the overdrive that swings the output, ten times over, against the 0.5 fC step |
| disc_headroom | >= 0.13 V | the pair's VSD (its VSG less the load's VGS, at vbl) keeps 4 kT/q times the margin |

The architecture splits the untrimmed 430 e- as 280 e- of baseline and 320 e- of disc offset. The disc's
own share stays at 280 e-, the bound of its own row in signoff/afe.toml, since an own row is not eased.
disc_decision replaces the earlier disc_delay share, which bounded the delay against the 2 fC pulse's
width and passed a disc that decided 35 ns late.

| figure | prediction |
|---|---|
| offset | the pair's AVT on its area, the load's on its own referred by its gm/ID over the pair's, and both current factors through the pair's ID/gm (predict.mirror_offset) |
| input capacitance | half the pair device's gate capacitance to source and bulk, plus its gate-drain capacitance times 1 + gm_pair/(2 gm_load) |
| decision | predict.decision integrates the pair's difference current, tail tanh(gm v/tail), onto load_vth: MP2's side directly, MN4's copy of MP1's side through load_in's pole. csa_out rises as a single pole whose slope at the crossing is the CSA's predicted slope. load_vth starts from its rest, where MN4 in triode passes MP2's smaller current (from the tables), and the delay ends when MN5's current, rising e-fold for every n UT of load_vth past its threshold, has moved drive by half the rail against MP5 |
| channel jitter | the response of that integral at the trip to the input at every earlier time is the decision's kernel. The CSA's white noise, correlated over its rise, and its slow part (the network's and flicker noise, constant over the decision) pass the kernel, and so does the disc's own noise, over the slope of the integral at the trip. On a ramp it gives noise over slope, whatever the node |
| disc noise | the pair's and load's drain-current noise over gm_pair squared, through the kernel; disc_noise_mv gives it over a band 1/(2 t), t the time load_vth integrates |
| power | 1.8 V times the reference, tail and second-stage currents, the second stage counted while hit is high too |

The nodes carry the wiring of the extracted layout of the first sizing on this grid (25 fF on load_in,
18 fF on load_vth, 5 fF on drive, spec file [wiring]). The trim DAC is not drawn yet, and its switches
will add their drains to load_in and load_vth. We count 3 fF on each: four bits, each with one switch
drain of about 0.75 fF on either node (a minimum switch's drain junction and overlap), the estimate in
the spec file's [load] dac_drain_ff.

If no candidate keeps disc_input, the one with the least input capacitance that keeps the other
shares is taken, and the CSA is sized again with that load, then the disc behind it
(`disc.channel`). A test runs this path with a 2 fF load.

### Offset against timing

No candidate keeps the channel's spread, the disc's noise, the decision or the two offset shares, so
the spec file lists them under `out_of_reach`. Offset and timing pull against each other. A lighter
mirror load shortens load_in's pole and the decision, and raises the mirror's mismatch. The search
therefore takes the candidate whose margins on the two rows' shares, the untrimmed threshold and the
channel's spread, have the greatest geometric mean, in steps of 5 % of itself, then the least power
and the least gate area. The other shares out of reach are parts of these two.

We tried the mirror-load disc against a lighter one and against a different first stage before the
search was written this way. Each attempt ran the jitter bench of this change at ss on the extracted
csa of the sign-off run of 56a44b3, with the disc's nodes as lumped capacitors (scratch decks, seed 1).
The threshold column is the sizing's prediction of the untrimmed sigma at ss, except where a sign-off
run measured it.

| attempt | disc | wiring on load_in, load_vth, drive (fF) | delay (ns) | jitter_ps | jitter_calc_ps | untrimmed threshold (e-) | supply (uW) |
|---|---|---|---|---|---|---|---|
| 1 | the disc of 56a44b3: mirror 8 fingers at 4 um, tail 2 uA | 51, 23, as drawn | 34.5 | 363.7 | 96.6 | 440 (sign-off) | 5.4 |
| 2 | the same on compact wiring | 20, 20, 7 | 34.3 | 366.6 | 96.5 | 478 | 5.4 |
| 3 | mirror 4 fingers at 4 um | 20, 20, 7 | 26.6 | 317.4 | 96.9 | 483 | 5.4 |
| 4 | mirror 4 fingers at 2 um, MN5 4 um at 0.15 um | 20, 20, 7 | 20.2 | 290.0 | 97.1 | 506 | 5.4 |
| 5 | mirror 2 fingers at 2 um, MN5 as in 4 | 20, 20, 7 | 17.7 | 277.7 | 97.9 | 523 | 5.4 |
| 6 | mirror 2 fingers at 1 um, MN5 as in 4 | 20, 20, 7 | 16.6 | 264.7 | 98.0 | 597 | 5.4 |
| 7 | diode loads whose currents three mirrors compare on drive, tail 1 uA, second stage 1.5 uA | 20, 20, 7, and 12 on the mirror node | 26.0 | 254.4 | 99.5 | 651 | 5.4 |
| 8 | the same with the fastest pair and loads of its grid | 20, 20, 7, 12 | 19.3 | 222.2 | 102.9 | 864 | 5.4 |
| 9 | the same with 1-finger loads on nearly no wiring | 8, 8, 1, 1 | 10.7 | 167.3 | 112.1 | 1400 | 4.5 |

The disc of 56a44b3 waited on load_in: its mirror's 330 fF of gate made a pole of about 13 ns, and
compact wiring alone (attempt 2) changed nothing. Smaller mirrors (3 to 6) decide sooner and gather less
of csa_out's noise, at a rising offset. A first stage on diode loads (7 to 9) keeps its outputs near
the second stage's threshold, so its two nodes hardly slew, but its second stage needs two more mirrors
and the current to run them, which adds their mismatch and leaves the pair half the current. With this
layout's wiring it reaches the mirror-load disc's spread only at a third more offset. Attempt 9 shows
what the diode-loaded disc could do on the wiring of a compact floorplan.

The search on these rules then gave three sizings, one after the other as the spec file's wiring
followed each layout, and each was signed off on its own layout (`signoff run signoff/afe.toml`,
scratch runs of the working tree; the last is the design's run below).

| sign-off | mirror, MN5 | load_in pole at ss (ns) | delay at ss (ns) | jitter_ps at ss (fs) | untrimmed threshold at ss (e-) | CSA rows |
|---|---|---|---|---|---|---|
| 1 | 4 fingers at 2 um, one finger | 7.0 | 24.8 | 287.6 (293.7) | 532.4 | a sample at 30.19 uW fails csa_core_range |
| 2 | 4 fingers at 1 um, one finger | 4.2 | 22.7 | 274.2 (271.9) | 519.5 | 296.7 e- fails csa_baseline |
| 3, the design | 4 fingers at 1 um, two fingers | 4.2 | 22.7 | 221.9 (221.9) | 576.2 | met |

The sizing ranked the three within 5 % of each other. The first sign-off showed a mirror whose pole
passes the CSA's rise (7.0 against 6.8 ns at ss) gathering more than predicted, so the disc_pole share
now holds load_in's pole under the CSA's rise. Between the last two the model sees no difference, and
the spread over 50 pulses has a standard error of 10 %. We fixed MN5 at two fingers, whose threshold
sits about 40 mV under one finger's, so load_vth climbs less. The CSA rows are the same CSA's, drawn
anew by each layout (see below).

## Sizes (xschem/disc.tcl)

| device | W (um) | L (um) | fingers | current (uA) |
|---|---|---|---|---|
| MPB | 1 | 2 | 1 | 0.5 (idisc) |
| MPT | 4 | 2 | 4 | 2.0 |
| MP1, MP2 | 16 | 0.7 | 16 (two halves of 8) | 1.0 each |
| MN3, MN4 | 4 | 1 | 4 | 1.0 each |
| MP5 | 1 | 2 | 1 | 0.5 while hit is high |
| MN5 | 2 | 0.5 | 2 | |
| MP6, MN6 | 1, 0.42 | 0.15 | 1 | |

The disc draws 2.5 uA at rest (the reference and the tail, 4.5 uW) and 3.0 uA while hit is high
(5.4 uW), which the power prediction counts throughout.

## Layout

whittle/layout/disc.py draws the disc with the channel router of the csa: nfets in a row below a
channel of met1 tracks, pfets above it. The pair sits in its own nwell (the tail net) as four equal
halves in the order MP1A MP2A MP2B MP1B, so both devices share one centroid. Every half has a dummy
gate at each end, so each half sees the same neighbours, and the stubs of the right-hand halves are
placed as the mirror image of the left-hand ones, so in and vth see the same wiring. The schematic
keeps one MP1 and one MP2, and LVS merges each device's halves.

The other pfets share the vdd nwell to the pair's left, MP6 and MP5 first, then MPB and MPT next to the
pair. MN6 and MN5 sit under MP6 and MP5, so drive runs a few um, and MN4 and MN3 lie between them and the
pair. A track runs only between the outermost terminals of its net, so each net's length follows from
this order. The first layout put the pair on the left and drive's devices at the far ends of the two
rows, and its drive track crossed the cell. Tracks from the n row up are vss, load_in, load_vth,
idisc, in, vth, drive, out, tail and vdd, so in lies between two quiet nets. With load_in beside in,
the extraction put 7 fF between them.

The afe cell mirrors the disc, as it does the csa, so that the pair faces csa out. Their vss tracks lie
at one height, met1 in the top cell joins csa out to disc in and the two vss tracks, and all ten ports
are labelled there on their tracks.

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
delay cancels, and disc_offset_e is that point less csa_out, over the gain per electron. threshold_e is
the sample's untrimmed threshold, baseline_e and disc_offset_e summed, which the own row
threshold_untrimmed judges over the 40 samples. A DC sweep of vth would be the plain way, but on the
extracted netlist every point of it needed gmin stepping (over 15 minutes a sample), while the
transient takes about 11 s of one core.

tests/test_benches.py holds both benches to stand-ins with hand values: the channel's power (1.8 V
times 2.5 uA) and the disc's (1.8 V times 0.5 uA), the 50 mV threshold of 0.5 fC on 10 fF, a time over
threshold of 190 ns from a 50 nA discharge of 10 fC down to the 0.5 fC level, a comparator 3 ns late
(disc_delay_ns 3.0, and no offset from the two ramps), a comparator 2 mV off (-128 e- at 15.6 uV per
electron), the untrimmed threshold as the sum of a 3 mV baseline and that offset, and no figure from a
hit that never rises, never falls or never trips.

## Predictions beside simulation

tests/test_disc.py runs the committed disc alone (cells/disc.spice) with in and vth at 0.62 V, and
holds the sizing's predictions within 25 % (architecture section 1). MP1's gm comes from an .op, the
offset from the trip points of 40 mismatch samples (seeds 0 to 39, `mc_source`, a DC sweep of vth).

| corner | MP1 gm predicted (uS) | simulated | offset sigma predicted (mV) | simulated, 40 samples |
|---|---|---|---|---|
| tt | 17.03 | 16.86 | 5.27 | 4.90 |
| ss | 15.91 | 15.93 | 5.19 | 4.91 |
| ff | 19.04 | 18.67 | 5.30 | 4.91 |

The figures are those of the test's decks on the committed design, run at the commit that brings this
text. Predicted gm lies within 2 % and the offset within 8 %. The offset hardly moves with the corner,
since the kit's mismatch is in the threshold alone and the pair and load stay near weak inversion at
every corner. The mirror's area fell from 32 to 4 um2 a device, and the predicted offset rose from 4.25
to 5.19 mV at ss, the mirror's share of its variance from 6 % to 37 %.

`python3 -m whittle predictions` holds the disc's delay and the channel's jitter to the sign-off run at
every corner (below, and doc/jitter.md).

## Signed-off figures (extracted RC netlist of afe)

From `signoff run signoff/afe.toml` on the design files of the commit that brings this text, verdict
SIGNOFF OPEN. DRC (KLayout deck and Magic) passes for csa, disc and afe, LVS matches 10 devices and 8
ports in disc and 33 devices and 10 ports in afe, and PEX puts 102.8 fF of wiring in disc (136.4 fF
before) and 422.0 fF in afe (451.6 fF before). The csa is unchanged (doc/csa.md).

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pulse.power_uw (specification) | <= 40 uW | 30.1 | 30.6 | 29.0 | 29.8 | 30.3 |
| pulse.tot_10fc_ns (specification) | <= 300 ns | 282.0 | 290.3 | 288.1 | 293.9 | 271.2 |
| jitter.jitter_ps (specification) | <= 100 ps | 179.1 | 221.9 | 140.4 | 165.7 | 221.9 |
| disc_power (own row) | <= 6 uW | 4.49 | 4.49 | 4.48 | 4.48 | 4.50 |
| disc_offset (own stretch row, 40 samples) | <= 280 e- sigma | 440.1 | 528.3 | 359.8 | | |
| threshold_untrimmed (own stretch row, 40 samples) | <= 430 e- sigma | 477.9 | 576.2 | 389.7 | | |
| csa_baseline (own row, 40 samples) | <= 280 e- sigma | 210.3 | 259.7 | 171.2 | | |
| pulse.disc_delay_ns (printed) | | 20.5 | 22.7 | 18.4 | 19.7 | 20.8 |
| pulse.threshold_mv (printed) | | 36.2 | 31.4 | 41.9 | 36.3 | 36.0 |
| afe.width_um, afe.height_um (stretch) | <= 55, <= 30 | 189.5, 33.6 | | | | |

The disc decides 18 to 23 ns after the crossing, where the disc of 56a44b3 took 32 to 40 ns, and the
channel's spread fell from 248.9 to 360.7 ps to 140.4 to 221.9 ps (doc/jitter.md). The jitter row still
misses at every corner, and afe:spec:jitter and whittle:miss:disc_timing stay on signoff/pending.
disc_power holds at 4.5 uW, and the time over threshold at 10 fC holds at 293.9 ns at sf against 300 ns,
the least margin of the rows that the disc's change touched (291.5 ns before).

The offset is 5.7 to 5.8 mV sigma at the three corners (5.2 to 5.3 predicted, 4.9 in the disc alone),
528.3 e- at ss through the CSA's gain. The extraction lists each of MN3's and MN4's four
fingers as a device of its own, and the kit draws an nfet_01v8's mismatch by factors of the instance's
own width, so the extracted mirror spreads more than the schematic's one device (doc/csa.md found 1.22
times for the first disc's mirror). The untrimmed threshold, 576.2 e- at ss, misses the 430 e- that a
4-bit trim needs for the threshold row's margin: at 0.107 of it the trim would leave about 62 e- against
the row's 60 e-. Both stand on signoff/pending as whittle:miss:disc_offset and whittle:miss:threshold.

The draw of mismatch follows the extraction's device order, which every change of the layout moves.
Two other sizings of this change, signed off on their own layouts, drew failing CSA samples: the
mirror at 2 um gave a CSA supply of 30.19 uW in one sample at tt (csa_core_range, at most 30 uW), and
the gain stage of one finger a baseline sigma of 296.7 e- at ss (csa_baseline, at most 280 e-). The
CSA is the same in all three. Its baseline is predicted at 273.3 e- at ss and its highest sample at
29.92 uW, 2.4 % and 0.3 % inside the rows, which a new draw of 40 samples crosses about as often as
not.

The disc's delay is 0.80 to 0.83 of the sizing's at tt, ss, ff and sf and 0.79 at fs, so the prediction
misses the 25 % bound at fs by 1.5 % and stands as whittle:predict:disc_delay. Part of it is the trim
DAC's 3 fF on each load node, which the prediction holds and this afe does not yet. The predicted
channel jitter lies within 0.90 to 1.12 of jitter_ps at every corner (`python3 -m whittle
predictions`). The disc's input capacitance is still not measured on the extracted afe
(whittle:check:disc_input).
