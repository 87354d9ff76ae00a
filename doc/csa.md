# csa: charge-sensitive amplifier

Schematic `xschem/csa.sch`, sizes `xschem/csa.tcl` and `design/afe.json` (both written by
`whittle size afe`), layout `whittle/layout/csa.py`. References:
Timespot1 characterisation paper, section 3.1 (inverter-like core with cascodes, AC-coupled NMOS and
PMOS inputs, Krummenacher discharge); CHIPIX65 demonstrator paper, section 2.2 (Krummenacher
feedback, constant-current discharge and time over threshold).

## Circuit

The picture below is xschem/csa.sch as `make schematics` exports it. The core stack stands in the
middle, MP1 and MP2 over MN2 and MN1, with the input on the left and the output on the right. CF
closes the loop above the core and the Krummenacher network closes it below. The reference and the
cascode bias sit on the left and reach the core through four bias nets named by label (vcn, vcp, vgr
and kx). Every other net is a drawn wire. The internal nodes n1, p1, inp, km and kt carry a label on
their wire, so the netlist keeps the names that the operating points below use. Body terminals run to
their rail by wire in the bias section and to a port label elsewhere.

![csa schematic](csa_schematic.svg)

| block | devices | what it does |
|---|---|---|
| core | MN1, MN2 (nfet, cascode), MP1, MP2 (pfet, cascode) | cascoded inverter; MN1's gate is the input, MP1's gate (inp) is AC-coupled to it through CC |
| feedback | CF (MIM) | charge-to-voltage gain 1/CF |
| core current | MPREF (diode, the iref port), MPR (pseudo-resistor), MPD, MND | MP1 mirrors MPREF through MPR, so the core current is set by iref; MPR's gate sits at MPD's Vsg at MND's current, so R tracks the bias; MND is one finger of MNX's mirror |
| cascode bias | MPA, MNCN, MNB, MPCP, CN, CP (MIM) | vcn and vcp from the reference, held to vss and vdd by 300 fF each |
| Krummenacher network | MNKT (tail), MNK1, MNK2 (lvt pair), MPK3, MPK4 (mirror), MPX, MNX (tail bias) | sets the output's DC level to vbl, discharges CF at constant current (time over threshold) and takes sensor leakage. The rows are met with no detector leakage, and leakage in the signal's sense lengthens the time over threshold |

The output carries no capacitor of its own. The discriminator's input (15 fF expected) and the
wiring of csa_out load it, and the csa's first cut had a COUT of 29.6 fF on top, which the sizing
below removed.

Only one network holds a DC loop on a gate (issue 5, case 1; doc/design_review.rst): the PMOS gate is
biased through MPR, which sets the current, not the level.

Choices that the simulations drove:
- MND draws MPD's current as one finger of MNX, beside the network's tail MNKT, and not as a copy of
  MNCN. That current leaves through the diode's node, so it closes a positive loop on the reference. As
  a unit of MNCN the loop's gain was 1/5 and it carried MPA's mismatch into every branch; now it is
  about 1/50 (the core current's spread, below).
- CN and CP on the cascode gates. Without them the bias devices' noise reached csa_out along vcn and
  vcp, which the extraction also couples to csa_out and inp: ENC 187 e- and noise over slope 122 ps at
  ss on the extracted afe, 177 e- and 108 ps with 300 fF on each line, 174 e- and 108 ps with 1 pF
  (scratch runs of the noise bench on the extracted afe of the first sizing of this change, capacitors
  added to its netlist).
- Krummenacher network with an NMOS (lvt) pair and a PMOS mirror, not the PMOS pair with an NMOS
  mirror: the kit's nfet shows more channel noise per gm than its pfet, and with the mirror in pfets
  ENC at ss fell from 200 to 179 e- (schematic with lumped parasitics, scratch run). The lvt pair keeps
  the tail above 0.1 V with vbl = 0.6 V.
- Cascodes at L = 0.35 um and MPCP at L = 4 um: MP1 keeps about 0.26 V from triode (p1 = 1.54 V at
  tt in the schematic).
- in and out are four channel tracks apart with bias nets between them; the MIMs sit in their own
  row above the pfets, so no other wire runs under a plate.

## Symbol and the channel's top cell

The symbol (xschem/csa.sym) groups its pins by function. The channel's top cell, xschem/afe.sch,
holds the csa and the disc. Every csa pin is wired to a port of afe, where out becomes csa_out and
also drives the disc's input (doc/disc.md has the disc and the table of afe's ports).

| pin | side | direction | use |
|---|---|---|---|
| in | left | inout | sensor input, the node of CF, CC, MN1's gate and the network's output |
| out | right | out | the CSA's output (csa_out in afe) |
| vdd | top | inout | supply |
| vss | bottom | inout | ground, every NMOS body |
| iref | bottom | inout | reference current drawn out of the pin through the diode MPREF, which the bias mirrors |
| vbl | bottom | in | baseline, the DC level the network holds out at |

![afe schematic](afe_schematic.svg)

tests/test_schematics.py keeps both schematics drawn this way. Its reader (whittle/schematic.py)
rebuilds every net from the wires, pins and labels of the drawing, agrees with cells/csa.spice and
cells/afe.spice pin for pin, and fails when a net other than a port or one of the four bias nets
reaches a device pin only through a label. The csa before this drawing, a grid of labelled pins with
no wire, is kept as tests/cases/csa_grid.sch and fails that test on inp, km, kt, n1 and p1.

## Sizing (`whittle size afe`)

`make size` runs `python3 -m whittle size afe --spec specs/pixel_afe.toml --out build/gen` on the
tables of `make tables`, and `make design` copies its design/afe.json, xschem/csa.tcl and netlists to
the committed places. The spec file holds the sensor (100 fF, 2 fC, 0.5 fC threshold, 10 fC for time
over threshold), the operating point (1.8 V, iref 2 uA, vbl 0.6 V), the CSA's shares of the channel
budgets, the 15 fF expected at the discriminator's input, and the wiring of the last extraction. The
rows' limits come from signoff/afe.limits.toml.

### The shares

Every share carries the specification's margin of 1.3 (architecture, section 3.5).

| share | bound | from |
|---|---|---|
| sensitivity | >= 65 mV/fC | the row's 50 mV/fC times 1.3 |
| ENC | <= 153.8 e- | the row's 200 e- over 1.3; the CSA is all of it |
| csa_jitter | <= 60 ps | the CSA's part of the jitter row, with 15 fF for the discriminator on csa_out |
| baseline | <= 280 e- sigma at tt, ss and ff | the CSA's part of the untrimmed threshold (400 e-) |
| core_current | <= 0.05 sigma/mean of the supply power at tt | the reference mirror's share of matching |
| core_range | 9 to 30 uW at tt, 3 sigma either side of the supply power | the row csa_core_range, every one of 40 samples |
| csa_power | <= 28 uW | the CSA's part of the 40 uW row (its margin is 1.15) |
| tot_10fc | <= 230.8 ns | the row's 300 ns over 1.3 |

### How each part is sized

The bias tree is built from unit fingers of the reference diode. MPREF has N fingers of 1 um at the
length of MP1, and MPA and MPX are one such finger each, so every branch current is a ratio of iref
at every corner. MNX's fingers share MPX's unit, and MNKT and MND are one such finger each. MND's
current leaves through MPD and the diode's node, so the diode carries iref ND/(ND - 1), with D the
fingers of MNX. That return is a positive loop of gain 1/(ND), about 1/50. The first cut returned a
unit of MNCN instead, a loop of gain 1/N that put MPA's mismatch into every branch. A longer MND to
weaken that loop settled at ss with 3.2 uA instead of 0.2 uA (the kit's ss model has a negative Pclm at
20 um, DR-17). iref is 2 uA. With the first cut's
0.7 uA, a reference large enough for the core-current share runs each of its fingers, and so each of
MP1's, at so little current that the core needs more fingers than the power and jitter shares allow.
No size kept that share (20.8 % short at best).

MP1 has as many fingers as the core current needs at the reference's current density, and its gm/ID
follows from the table. MP1 copies the diode's finger current at its own VDS (0.3 V under its cascode,
where the diode holds its VGS), and the tables give that copy as 0.93, 0.95 and 0.90 of the diode's at
tt, ss and ff. The core current and the supply carry it, and tests/test_size.py holds the predicted
core current within 5 % of the .op of the committed netlist at the three corners. CC is three or four times MP1's gate load (with inp's wiring), which keeps 75
to 80 % of MP1's gm. MN1 takes a gm/ID of 15 to 24 at L = 0.15 or 0.18 um, and its width follows
from ID/W. The cascodes sit at L = 0.35 um with a gm/ID of 20 (nfet) and 12 (pfet). The least CF keeps
10 fC under a 1.05 V swing with the MIM's low corner (DR-11), and the search may raise it by up to
30 %, which lowers the noise and the gain. The discharge is one unit over the fingers of MNX, the
least current whose time over threshold holds at every corner. The Krummenacher pair and mirror take
the smallest area whose baseline spread holds at tt, ss and ff, from the Pelgrom fit (AVT of the lvt
pair and of the pfet mirror, the mirror referred to the pair by its gm over the pair's).

Each candidate is predicted at every corner with that corner's tables (whittle/predict.py):

| figure | prediction |
|---|---|
| sensitivity | 1/(CF + Ctot/A0), A0 = gm times the two cascoded branches in parallel |
| rise | tau = Ctot Cout / (gm CF) |
| white noise | S/gm^2 (Ctot/CF)^2 over a noise band 1/(4 tau), S the drain-current noise of MN1 and MP1 |
| flicker noise | MN1's and MP1's 1/f noise, amplified by Ctot/CF between the network's corner and 1/(2 pi tau) |
| network noise | the four devices' current noise on CF in parallel with the network's gm: S/(4 gm CF) |
| ENC, jitter | the three noises in quadrature over the step per electron, and over the slope at 0.5 fC |
| baseline | the pair's and mirror's offsets over the gain per electron |
| core current | the supply's sigma/mean from every device that sets a branch, each weighted by the share of the supply that follows its own error (below) |
| core range | the supply power at tt, 3 sigma either side, held within 9 and 30 uW |
| time over threshold | (10 fC - 0.5 fC) over the discharge current, plus tau |
| power | 1.8 V times the diode's, the three units', the discharge's and the core's currents |

Ctot holds the detector, MN1's gate, CC in series with MP1's gate and inp's wiring, CF, the network's
drains and in's wiring. Cout holds the discriminator's 15 fF, csa_out's wiring, the cascodes' drains,
MNK1's gate and CF. The MIMs take the corner's factor (x1.115 at ss, x0.89 at ff). The search takes
the supply power levels from the cheapest up and stops at the first level where a candidate keeps every
share. Within a level the smallest gate and MIM area wins.

### The jitter share is out of reach

No candidate keeps the jitter share together with the others. The spec file lists it under
`out_of_reach`, so the search takes the candidate nearest to it that keeps every other share (and then
the least power), and prints it as missed. The network's noise is the floor. Its four devices work in
weak inversion, where the current noise over the transconductance is fixed, so it gives about 1 mV at
the output whatever the discharge current, and only a larger CF lowers it. The core's white noise adds
as much again. A larger pair and mirror for the baseline share, the discriminator's load and the
core-current share's area on MP1 (through CC and Ctot) all slow the slope.

| attempt | what changed | predicted csa_jitter at ss (ps) |
|---|---|---|
| 1 | sizing with the first cut's COUT as a sized load, from 9.25 fF (the MIM's least side, 2 um) up | 73.7 |
| 2 | COUT removed, the load left to the discriminator and the wiring | 65.3 |
| 3 | the CSA's power share raised to 35 uW (first grid) | 67.8 |
| 4 | the PMOS input as a plain current source (no CC), all gm from MN1, on the second extraction's wiring | 87.5 |
| the csa alone | attempt 2 with the wiring of the csa's own extraction (in 39.1 fF, inp 50.3 fF, out 21.9 fF) | 80.4 |
| csa and disc | the same search with the wiring of the first layout of csa and disc (in 39.6, inp 50.9, out 39.9 fF) | 92.0 |
| the design | the same wiring, with the core-current share predicted from every branch and the core range held at 3 sigma (below) | 98.1 |

Attempts 1 to 3 ran on the wiring of the review's study (13.5 fF on in, 17.1 on inp, 15.5 on
csa_out), and attempt 4 on that of the second extraction (23.5, 36.9 and 19.8 fF); each used the
search grid of its time. The sized csa is larger than the first cut, so its own extraction carries
more wiring, and each pass of sizing and extraction added some. Moving jitter from the
discriminator's share cannot close the gap either, since the row keeps its margin only while the two
shares add in quadrature to 76.9 ps. The miss stands on signoff/pending as whittle:miss:csa_jitter.
The predictions of the last row omit the network's peaking and the tail's noise, which the extracted
afe shows (the predictions beside the extracted afe, below).

## Sizes (xschem/csa.tcl)

The committed sizing (design/afe.json), with its predictions at tt:

| device | W (um, total) | L (um) | fingers | predicted at tt |
|---|---|---|---|---|
| MN1 | 27 | 0.15 | 27 | 11.38 uA, gm 245 uS, gm/ID 21.5, Cgg 28.4 fF |
| MP1 | 36 | 0.5 | 36 | gm 180 uS, gm/ID 15.8, Cgg 85.7 fF, 0.93 of the diode's finger current |
| MN2, MP2 | 19, 8 | 0.35 | 19, 8 | cascodes |
| MPREF | 6 | 0.5 | 6 | 2.04 uA: iref 2 uA and MND's 43 nA |
| MPA, MPX | 1 | 0.5 | 1 | one unit each, 0.34 uA |
| MNCN, MNB | 0.42 | 8 | 1 | one unit each |
| MPCP | 0.42 | 4 | 1 | vcp diode |
| MPR, MPD (pfet lvt, bulk iref) | 0.42, 8 | 10, 0.5 | 1, 2 | pseudo-resistor and its diode |
| MNX, MNKT, MND | 3.36, 0.42, 0.42 | 4 | 8, 1, 1 | discharge 42.6 nA, a unit over 8; MND the same |
| MNK1, MNK2 (nfet lvt) | 4 | 2 | 4 | the network's pair |
| MPK3, MPK4 | 4 | 4 | 4 | the network's mirror |
| CF, CC (MIM) | 2.265, 14.195 square | | | 11.66 and 411.6 fF (whittle/predict.py's MIM at tt) |
| CN, CP (MIM) | 12.095 square | | | 299.9 fF each |

The supply current is 14.5 uA at 1.8 V (26.1 uW predicted), of which the core takes 11.38 uA.

## The core current's spread

### Schematic and extraction spread alike

Until this change the supply power's sigma/mean at tt read 0.062 on the schematic and 0.084 to 0.092 on
the extracted afe, each from the 40 samples of the offset bench. The two netlists in fact spread alike,
and a draw of 40 samples scatters by more than the gap between them. The runs below used the design files
of commit e0f10bf, with an operating point per seed (the offset bench's sources, its hit held low)
through ngspice with the kit's tt models and MC_MM_SWITCH set, as signoff's runs set them.

| run | schematic (cells/afe.spice) | extracted afe |
|---|---|---|
| 1000 seeds, sigma/mean of the supply power | 0.0721 | 0.0728 |
| seeds 1 to 40 (the sign-off's draw) | 0.0618 | 0.0841 |
| the 25 draws of 40 among the 1000 seeds | 0.058 to 0.088 | 0.058 to 0.090 |
| draws of 40 with a sample above 30 uW | 20 of 25 | 16 of 25 |
| each device's threshold moved 1 mV in turn, summed with the kit's sigma | 0.0736 | 0.0743 |

The last row is a second method without sampling. With MC_MM_SWITCH off, each instance's delvto is
moved by 1 mV in an .op, and the supply's change times that instance's sigma is summed in quadrature.
On the extracted afe it splits as MPREF 0.058 (62 % of the variance), MPA 0.041 (31 %) and MP1 0.018
(6 %). Every other device adds under 1 %, and the schematic gives the same three within 0.001.

The extraction lists the same devices as the schematic, only finger by finger. MPREF comes out as five
pfet_01v8 of w = 1 um and l = 0.5 um, MP1 as 23 of them, MPA and MPX as one each, MNCN, MNB and MND as
one nfet_01v8 of 0.42 by 8 um, and MNX as 11 of 0.42 by 4 um. The kit gives each pfet_01v8 instance its
own threshold draw of 5.856 mV / sqrt(l w mult) (l and w in um), so five fingers of 1 um spread as one
device of 5 um. In the same 40 samples the extracted MPREF's fingers drew 7.3 and 9.1 mV against 8.3 mV
expected, and the schematic's MPREF and MP1 drew 3.76 and 1.69 mV against 3.70 and 1.73 mV.

The kit's nfet_01v8 differs. Its draw is scaled by (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x
56/(w l) + 0.999), with w the instance's own width. An nf-finger device of the schematic is one
instance at its total width, and each finger of the extraction is one at its finger's width. That makes
the extracted threshold spread of MN1 1.67 times the schematic's, of MNX 1.57 times and of the disc's
MN3 and MN4 1.22 times. None of these sets the supply, since every nfet that carries a mirrored current
into it is a single finger in both netlists. The disc's offset does depend on MN3 and MN4.

### The prediction

The sizing predicted 0.049 for that design. It took MP1's mirror of MPREF and the reference loop as two
independent errors and scaled the core's spread by the core's share of the supply (0.74). But a shift of
MPREF's threshold moves every branch it mirrors in the same direction, and the loop adds a quarter of
it, so MPREF counts once with a weight of 1.09 in the supply. The units, the diode's own current and the
core all follow the reference, so nothing is scaled down. MPA's own error reached the supply with a
weight of 0.315, most of it through the loop.

whittle/size/afe.py now weighs each device's own current error by the share of the supply that follows
it (spread_weights, predict.sum_spread), with the Pelgrom fit's AVT and Abeta on the device's area and
its gm/ID from the tables. For the design of e0f10bf the same weights give 0.071, against 0.073 in 1000
samples. For the committed design they give 0.049.

`python3 -m whittle predictions` (whittle/predictions.py) holds the prediction against the offset bench's
40 samples at tt in CI's run. A miss by more than 25 % on either side must stand on signoff/pending as
whittle:predict:core_current. tests/test_predictions.py covers a prediction just inside and just past
25 % on each side, a missing or garbled sample, and fewer than two samples.

### The sizing and what it cost

Two shares now hold the spread at tt in the search. The core-current share is the supply's sigma/mean
of 0.05 or less, and the core-range share keeps the supply power 3 sigma either side within 9 and 30 uW.
The second is the row csa_core_range, which must hold in every one of 40 samples, so it needs 3 sigma. A
draw of 40 puts one sample past 3 sigma one time in twenty.

The circuit changed twice. MND now draws MPD's current as one finger of MNX, which takes MPA's error
out of the loop. CN and CP hold vcn and vcp, which gives back the noise that the larger MP1 costs. With
the reference's sixth finger the unit falls to 0.34 uA, and MP1 needs 36 fingers for the core current.
On the tables of CI's run, the search's nearest size to the jitter share changes as follows.

| shares held besides the others | size (N, MP1 fingers) | predicted supply at tt | sigma/mean | +3 sigma | csa_jitter at ss |
|---|---|---|---|---|---|
| neither | 4, 24 | 26.98 uW | 0.057 | 31.6 uW | 92.5 ps |
| core range | 4, 22 | 25.27 uW | 0.056 | 29.6 uW | 96.5 ps |
| core range and core current (the design) | 6, 36 | 26.08 uW | 0.049 | 29.9 uW | 98.1 ps |

On the extracted afe the change cost little, and the decoupling paid for the larger MP1. The columns
compare CI's run of 72c665d with the sign-off run of this change, both at 40 samples and fixed seeds.

| figure on the extracted afe | 72c665d | this change |
|---|---|---|
| CSA supply at tt (pulse.csa_power_uw) | 26.2 uW | 25.6 uW |
| supply power over 40 samples at tt | 23.3 to 33.5 uW, sigma/mean 0.084 | 23.1 to 28.8 uW, sigma/mean 0.052 |
| ENC at tt, ss, ff | 147.3, 180.1, 116.8 e- | 144.7, 177.4, 115.1 e- |
| noise over slope at tt, ss, ff | 96.4, 103.5, 88.2 ps | 95.8, 103.7, 86.4 ps |
| baseline sigma at tt, ss, ff | 229.8, 286.0, 184.5 e- | 226.8, 279.7, 186.4 e- |
| channel jitter at ss (jitter.jitter_ps) | 426 ps | 360.7 ps |
| time over threshold at 10 fC, worst corner | 272.1 ns at sf | 291.5 ns at sf |
| afe's bounding box | 212.2 x 34.0 um | 196.4 x 33.6 um |

The time over threshold is the cost. The discharge is a unit over MNX's fingers, and the unit fell with
the sixth finger, from 45.5 to 42.6 nA. The sizing's share holds by prediction (229.9 ns against
230.8 ns), but hit's width on the extracted afe runs 36 to 62 ns past it, and the row's 300 ns keeps 3 %
of margin at sf. A scratch copy of the pulse bench at sf that also times csa_out's own crossings gives
263.7 ns for the CSA, against the 229.8 ns predicted, and hit adds 27.8 ns. It rises 16.8 ns after the
upward crossing and falls 44.5 ns after the downward one, where csa_out falls about six times more
slowly. The prediction's linear discharge leaves out the pair's tanh as out nears vbl, about 12 ns by a
hand calculation, and the rest of the CSA's 34 ns was not traced here.

A trial sizing that also held the plan's discharge budget (10 fC over 300 ns with the margin of 1.3,
43.3 nA) chose 7 fingers of MNX, 35 of MP1 and a CC of 16.27 um, and its extraction gave 253.5 ns at ss
and 259.1 ns at sf. But the extraction numbers the devices anew, so the 40 samples drew anew, and
csa_baseline read 319.6 e- at ss, the supply's sigma/mean 0.0625 and the channel's jitter 417.8 ps. We
kept the design above, whose rows all hold, and leave hit's edges to the disc's timing issue.

The noise over slope at ss is as before within 0.2 ps. The supply's sigma/mean of 0.052 misses the 0.05
share by 5 % (predicted 0.049), so csa_core_mismatch stays a stretch row and whittle:miss:core_current
stays on signoff/pending. csa_core_range and csa_baseline are met and gate.

### Other draws

A draw of 40 is a score, so we ran the offset bench on the committed design with two seeds that CI does
not use.

| run | supply power at tt | sigma/mean |
|---|---|---|
| `signoff run signoff/afe.toml` (CI's draw) | 23.06 to 28.78 uW | 0.0525 |
| `signoff sim signoff/afe.toml offset --corner tt --samples 40 --seed 101` | 22.67 to 28.92 uW | 0.0513 |
| `signoff sim signoff/afe.toml offset --corner tt --samples 40 --seed 202` | 23.39 to 28.27 uW | 0.0506 |

## Predictions beside the extracted afe

The prediction carries the wiring of the last extraction, so it is held against the extracted afe, the
design that signoff judges. `python3 -m whittle predictions` runs in CI after the sign-off and compares
design/afe.json with the run's figures. ENC and the CSA's noise over slope come from the noise bench at
tt, ss and ff. MN1's and MP1's gm come from an .op of the run's own extracted netlist, in which the check
finds each device's fingers by model, length and nets and sums their gm. A figure more than 25 % off at
any corner must stand on signoff/pending as whittle:predict:NAME, and a listed one that holds everywhere
must leave. The figures are from the sign-off run of this change.

| figure | tt predicted / extracted | ss | ff |
|---|---|---|---|
| MN1 gm (uS, 27 fingers found) | 244.8 / 230.3 | 222.2 / 215.0 | 280.0 / 250.5 |
| MP1 gm (uS, 36 fingers found) | 179.6 / 172.6 | 158.5 / 154.8 | 217.6 / 203.6 |
| ENC (e-) | 114.9 / 144.7 | 134.7 / 177.4 | 93.2 / 115.1 |
| noise over slope, csa_jitter (ps) | 81.5 / 95.8 | 98.1 / 103.7 | 62.4 / 86.4 |
| supply power's sigma/mean, 40 samples | 0.049 / 0.052 | | |

gm now lies 2 to 12 % above the extraction, where it lay 7 to 19 % above before MP1's copy of the diode
was carried. ENC lies 19 to 24 % under and holds the 25 %. The noise over slope holds at tt and ss and
misses at ff by 28 %, so whittle:predict:csa_jitter stands on signoff/pending with both numbers.

### What the extraction adds, and what the prediction leaves out

We split the noise of the extracted afe of e0f10bf by device, from ngspice's integrated noise of each
source (the noise bench with its .noise run asked for a summary, `print all` of the noise2 plot). The
sum of the parts equals the bench's total at every corner. At ss the output noise divides as follows.

| source | share of the output noise power at ss | in the prediction |
|---|---|---|
| the Krummenacher pair and mirror | 42.5 % | yes, as S/(4 gm CF) |
| MN1 and MP1, thermal and 1/f | 29.2 % | yes |
| MNKT, the network's tail | 16.4 % | no |
| the other bias devices (MNB, MNCN, MPA, MPCP, MNX and the reference) | 9.1 % | no |
| the cascodes MN2 and MP2 | 1.9 % | no |
| MPR, the disc and the 3483 wiring resistors | 0.8 % | no |

Runs that take one effect of the extraction out at a time, at ss on the same design:

| netlist | gain per electron | ENC | noise over slope |
|---|---|---|---|
| extracted afe | 10.42 uV | 180.1 e- | 103.5 ps |
| its resistors removed, each net's pieces joined | 10.42 uV | 179.8 e- | 102.8 ps |
| every coupling of in, csa_out and inp to another net moved to vss | 12.55 uV | 168.8 e- | 130.5 ps |
| schematic | 13.83 uV | 154.2 e- | 59.2 ps |
| schematic with the prediction's lumped wiring (in, inp, csa_out and in to out) | 11.49 uV | 172.2 e- | 129.9 ps |

The extraction adds little that the prediction does not already carry. Its wiring resistance is 0.3 %
of the noise power, and its couplings between in, inp and csa_out change ENC by 11 e- at ss. The
schematic with the prediction's own lumped wiring comes within 4 % of the extracted ENC. The gap lies in
the prediction's formulas, and the schematic has it too.
- The network's transimpedance peaks. The mirror's gate km (a pole near 0.5 MHz) and the tail node kt
  (about 30 fF) make its conductance fall and turn reactive above a few MHz, so its noise band is 3.1 to
  3.6 times G/(4 CF), and a quarter of MNKT's noise current reaches in.
- The kit's nfet_01v8 has a flicker slope of f^-0.84 (ef in its model card), which the prediction takes
  as 1/f from its 1 Hz value. Near 10 MHz that reads MN1's flicker noise about 13 times low in power.
- The cascode bias lines carried their devices' noise onto csa_out. CN and CP now hold them (the
  circuit, above), and the prediction omits the rest.

We tried a fuller prediction in a scratch model. It takes the network's tail and mirror-gate nodes with
a 40/60 split of each channel's charge, integrated against the closed loop from 1 kHz to 10 GHz, and an
exact flicker band with the kit's slopes. The four groups that it models came within 4 % of the
extraction together, and it put the ENC of the design of e0f10bf within 1, 6 and 8 % of the extraction
at tt, ss and ff. It is not in the sizing yet. With it the committed design predicts 170 e- at ss, over
the 153.8 e- ENC share, so the search would first need that share listed as out of reach, and the sizes
would change.

### Cf window at ss and ff (DR-11)

| corner | CF, the kit's | CF, whittle/predict.py | with 1.55 fF of layout (the kit's) | figure | bound |
|---|---|---|---|---|---|
| ss, cap high | 14.05 fF | 13.01 fF (x1.115) | 15.60 fF | extracted 66.4 mV/fC | >= 65 mV/fC (share), >= 50 (specification) |
| ff, cap low | 9.58 fF | 10.38 fF (x0.89) | 11.13 fF | 10 fC swing 0.90 V | < 1.05 V (plan) |
| any corner, CF doubled (fault) | | | | extracted 33.9 to 47.0 mV/fC | < 50 mV/fC |

The kit's column is an .ac of one MIM of CF's 2.265 um side through the kit's models at each corner
(scratch runs). whittle/predict.py scales the MIM's area term alone at the capacitor corners, while the
kit also moves the plate's edge (sw_cap_mim_dw, 0.15 um typical, 0.245 um high and 0.055 um low). On a
side as short as CF's that adds 8 % at either corner. Both figures of the window still hold, and the
sizing's miss stands on signoff/pending as whittle:size:mim_corners.

## The ringing after a pulse

After a 2 fC pulse csa_out falls back through its baseline, undershoots and comes back once more
before it settles (doc/jitter.md gives the figures on the extracted afe). The ringing belongs to the
Krummenacher network's DC loop, the loop that holds csa_out at vbl and discharges CF. csa_out drives
MNK1's gate, the pair splits MNKT's tail current, and the network returns MPK4's copy of MNK1's
current, less MNK2's current, into in. The core turns that current back into csa_out through CF. Below
the pole of the mirror's gate km both halves of the pair act, and the loop is the pair's
transconductance (MNK1's gm) integrating on CF. Above that pole only MNK2's half is left, so the
loop's gain halves, and the mirror lags by up to about 19 degrees between the pole and the octave
above it. The tail node kt and the core's own loop around CF add their lag near the crossover.

The bias loops take no part. vcn and vcp follow csa_out by 1 to 2 mV, but with each held by 1 uF at ss
the undershoot moved from 34.3 to 35.1 mV and the ring's period from 702 to 696 ns. inp moves by less
than 0.7 mV and iref by less than 0.01 mV once the pulse has passed.

### The runs

The runs are scratch runs of the committed schematic netlist (cells/afe.spice) at commit 56a44b3,
decks in the form of benches/pulse.sp. They keep its sources (vdd 1.8 V, iref 2 uA, vbl 0.6 V, idisc
0.5 uA, the 100 fF detector and vth parked at 1.2 V) and put one 2 fC pulse of 1 ns at 20 ns into a
transient of 2 us. Each ran in its own folder with one thread through whittle/spice.py, with the
corner's model lines and temperature from whittle/kit.py. The extracted afe was not run.

- The transient at each corner. A damped sine fitted to csa_out from the undershoot's minimum to 1.2
  us gives the ring's period, its decay time and its damping ratio.
- The loop gain at each corner. A copy of the netlist puts MNK1's gate on a node of its own, fed from
  csa_out through a 0 V source, so the operating point is the design's. Two .ac runs inject a voltage
  in that source and a current into csa_out, and the loop gain is (Tv Ti - 1)/(Tv + Ti + 2) from the
  two (Middlebrook's method). MNK1's gate draws no current, so the voltage injection alone crosses
  within 7 % of the same frequency.
- Four checks on copies of the netlist. The bias lines held (above), a 0.2 fC pulse at tt, ss and ff,
  100 fF more on km at ss, and MPK3 and MPK4 at 1 um by 1 um at ss.

### Figures

Times count from the start of the pulse. The pole of km is MPK3's gm over the gate capacitance of MPK3
and MPK4, from the .op.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| peak of csa_out over the baseline (mV) | 226.4 | 174.0 | 290.4 | 226.0 | 225.6 |
| back through the baseline (ns) | 99 | 127 | 78 | 89 | 112 |
| undershoot (mV) | 55.5 | 34.3 | 84.4 | 52.7 | 58.0 |
| time of the undershoot (ns) | 139 | 189 | 104 | 123 | 159 |
| csa_out over the baseline 500 ns after the pulse (mV) | 1.08 | 1.55 | 0.24 | 0.43 | 2.43 |
| within 0.1 mV of the baseline from (ns) | 673 | 824 | 552 | 593 | 769 |
| period of the ring (ns) | 477 | 702 | 329 | 432 | 529 |
| decay time of the ring (ns) | 92 | 116 | 75 | 80 | 104 |
| damping ratio of the fit | 0.64 | 0.69 | 0.57 | 0.65 | 0.63 |
| MNKT's tail current (nA) | 41.4 | 34.9 | 51.7 | 47.4 | 36.1 |
| pole of km (MHz) | 0.55 | 0.46 | 0.74 | 0.61 | 0.49 |
| loop gain at 100 kHz | 76.5 | 46.7 | 134.4 | 86.7 | 67.1 |
| crossover of the loop (MHz) | 3.50 | 2.26 | 5.86 | 3.94 | 3.09 |
| phase margin (degrees) | 54.3 | 55.8 | 49.4 | 54.6 | 53.8 |

The crossover follows the tail current and CF's corner. At ff the pair's larger current meets the low
MIM and crosses at 5.9 MHz, nearest the lag of kt and the core, so the margin is least and the
undershoot deepest (29 % of the peak). At ss the smaller current meets the high MIM, and the ring is
the slowest and lasts the longest, though its margin is the best. Of the 34 degrees that the loop
loses beyond the integrator at ss, the mirror's lag at the crossover takes about 11, estimated from the
pole of km, and kt and the core take the rest.

A 0.2 fC pulse keeps the pair in its linear range. It undershoots by 15, 14 and 20 % of its peak at
tt, ss and ff, and its second lobe stays within 0.03 mV. The 2 fC pulse overdrives the pair. kt
follows csa_out up by 150 mV at tt and 103 mV at ss, and km falls by 20 to 24 mV as the mirror takes
the whole tail current. km comes back slowly, still 13 mV low 180 ns after the pulse at ss, so the
mirror keeps feeding in after csa_out has crossed its baseline. That deepens the undershoot to 20 to
29 % of the peak and gives the second lobe.

The figures on the extracted afe are larger. doc/jitter.md gives an undershoot of 42 mV at 200 ns at
ss, and the jitter bench's residue_mv, the part of a pulse left 500 ns later, reads 2.4 to 3.4 mV
against 0.2 to 2.4 mV here. We did not trace that difference.

### What it means for the jitter bench

The jitter bench spaces its pulses 500 ns apart. Each pulse then starts on the second lobe of the one
before, 0.2 to 2.4 mV over the baseline in the schematic. The lobe scales with the pulse, and the
noise sources add to it without changing it, so every counted pulse starts on the same lobe once two
have passed. It shifts the mean crossing by its height over the slope, and adds nothing to the spread.
At ss on the extracted afe that is 3.31 mV over 18.39 mV/ns, about 0.18 ns (the sign-off run of
doc/jitter.md). A spacing that let csa_out settle within 0.1 mV at every corner would need about 850
ns, 1.7 times the pulses' transient. The plan's 150 ns would land in the undershoot.

### What would damp it

From the loop gain, the margin would rise with the crossover further below the lag of kt and the core.
That means less of the pair's gm on CF, through a smaller tail current, which lengthens the time over
threshold, or a larger CF, which lowers the gain. A lighter tail node would do the same, through a
smaller pair, which widens the baseline's spread. None of these was tried here. Two scratch runs at ss
show that the mirror's pole shapes the ring but does not cure it. With 100 fF more on km the
undershoot fell to 20.1 mV and the second lobe went away, but the return slowed, 4.1 mV under the
baseline 500 ns after the pulse and within 0.1 mV only 1.43 us after it. With MPK3 and MPK4 at 1 um by
1 um, a sixteenth of their gate area, the mirror's pole moved far up, and the ring came faster and
less damped, a period of 202 ns and a damping ratio of 0.34, though it settled within 0.1 mV after 498
ns. Neither change is in the design.

## One hit per event after a large charge

A 2 fC most-probable signal comes with a tail of larger charges, and each event must still give one
hit whose width measures its charge. benches/hits.sp applies 10, 20 and 40 fC with vth at the nominal
0.5 fC level, as the pulse bench finds it, and counts hit's rises for 3 us after the charge (4 us at
40 fC). It also prints rebound_NNfc_mv, csa_out's highest point over its baseline after the first hit
has ended, and threshold_mv, the threshold over the baseline. The rows one_hit_10fc, one_hit_20fc and
one_hit_40fc in signoff/afe.toml hold each count at exactly one. tests/test_benches.py runs the bench on
stand-ins: a clean discharge (one hit at each charge), echoes of 4 % of the swing that stay 5 mV under
the threshold at 10 fC and clear it by 3 mV at 20 and 40 fC (a second hit), two echoes in either order
(the higher one is the rebound), and a hit that never falls or never rises (no count).

The extracted afe of the sign-off run of the commit that brings this text gives the following.

| corner | threshold (mV) | 10 fC: hits, rebound (mV) | 20 fC: hits, rebound (mV) | 40 fC: hits, rebound (mV) |
|---|---|---|---|---|
| tt | 36.2 | 1, 22.2 | 2, 50.4 | 2, 70.8 |
| ss | 31.4 | 1, 17.1 | 1, 20.9 | 2, 40.6 |
| ff | 41.9 | 1, 35.5 | 2, 87.5 | 2, 96.8 |
| sf | 36.3 | 1, 20.2 | 2, 61.0 | 2, 79.2 |
| fs | 36.0 | 1, 25.1 | 1, 39.7 | 2, 60.7 |

10 fC gives one hit at every corner, and one_hit_10fc gates. At ff it keeps only 6.3 mV between the
rebound and the threshold. 20 fC fires twice at tt, ff and sf, and 40 fC at every corner, so
one_hit_20fc and one_hit_40fc are printed as stretch rows and their miss stands on signoff/pending as
whittle:miss:one_hit.

### Why hit fires twice

Once csa_out climbs far above vbl, the tail node kt follows it up to km, the drain of MNK1 and the gate
of MPK3 and MPK4. MNK1 then works in triode with its gate about 0.7 V over its channel, ties kt to km,
and shares its channel's charge with km. Scratch runs of the committed schematic netlist at tt after 20
fC, with the pulse bench's sources and vth parked above every peak, show the sequence. csa_out's rise
lifts km from 945 to 1018 mV, so MPK3 carries 5.8 nA where the tail carries 41.4 nA, and the
discharge starts weak. While csa_out falls back, its gate pulls the channel's charge out of km, down to
840 mV, MPK4 feeds 119 nA into in, and csa_out undershoots to 0.28 V. With MNK1 cut off, km floats up
past its rest (978 mV 1 us after the charge), MPK4 then feeds less than MNK2 draws, and csa_out rises
over its baseline a second time. After 10 fC km falls 47 mV under its rest, after 20 fC 115 mV. This is
the slow return of km that gives the ringing after 2 fC (above), driven by charge that the pair's small
tail current takes hundreds of ns to carry away.

### What the mend costs

The cure at the cause keeps MNK1 saturated over csa_out's whole swing, which needs km above the tail at
the highest csa_out, about 1.3 V. A pfet_01v8 diode holds km at 0.81 to 1.06 V. Each attempt below ran
the hits, pulse and noise benches on its own layout (`signoff sim`), or on a schematic netlist where
marked. Baseline figures are the offset bench's spread at ss over seeds 1000 to 1199 of the extracted
afe, where the design gives 253.2 e-.

| attempt | change | one hit at 20 and 40 fC | what it costs |
|---|---|---|---|
| 1 | an nfet_01v8_lvt cascode of 1 um by 1 um on MNK1's drain, its gate on vcn (schematic) | no, two hits at every corner and rebounds of 70 to 99 mV | csa_out's rise lifts kt and the cascode's source past its gate, so the cascode cuts off and the mirror starves |
| 2 | MPK3 and MPK4 in pfet_01v8_lvt, 6 fingers of 1 um by 4 um, as `whittle size afe` took them; km rests at 1.35 to 1.64 V | yes, at every corner, rebounds of at most 22.1 mV | baseline 328.9 e-, and 322.8 e- in its sign-off run (csa_baseline fails); time over threshold 279.2 ns at ss, and 301.8 ns with 8 fingers (tot_10fc fails) |
| 3 | the low-VT mirror at 8 fingers, the pair at 4 um by 4 um and MNX at 7 fingers, for the baseline's room | no, two hits at every charge and corner | the network's loop loses its margin: 2 fC peaks at 120.6 mV/fC at tt, and noise over slope reads 174.8 ps at ss |
| 4 | the low-VT mirror at 16 fingers, MNX at 6 fingers | yes, rebounds of at most 16.0 mV | baseline 311.8 e- (csa_baseline fails); ENC 188.0 e- and 61.3 mV/fC at ss |
| 5 | a source follower that lifts MNK1's drain one VGS over km (schematic) | no | MNK1's drain reaches vdd at ss, and the diode's loop rings at ff and sf |

The low-VT mirror removes the second hit, but its threshold spread (10.89 mV um a device in the kit's
card, against 5.856 for pfet_01v8) needs about three and a half times the area for the same match, and
the pair already takes most of csa_baseline's 280 e-. Attempt 3's larger pair and discharge took the
loop's margin instead. The mend therefore waits on the room for the draw that the CSA's mismatch
rows are given with the trim DAC's placement in afe (doc/design_review.rst, DR-28). The
sizing predicted attempt 2 at 275.7 e-, because whittle/size/csa.py refers the mirror's offset to the
pair by one finger's gm over one finger's, which holds only while both have as many fingers, as the
design's four and four do (whittle:size:mirror_referral on signoff/pending).

## Signed-off figures (extracted RC netlist of afe)

From `signoff run signoff/afe.toml` on the design files of the commit that brings this text, with the
disc in afe (doc/disc.md has the run's other figures), verdict SIGNOFF OPEN. DRC (KLayout deck and
Magic), LVS (23 devices and 6 ports for csa) and PEX (313.7 fF of wiring in csa) pass. The sizing
carries the wiring of the first layout of csa and disc (in 39.6, inp 50.9, csa_out 39.9 and 1.55 fF
between in and out), and the extraction holds 39.2 fF on in, 57.6 on inp, 40.8 on csa_out and 1.6
between in and out.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pulse.sensitivity_mv_fc | >= 50 | 80.9 | 66.4 | 99.0 | 80.8 | 81.0 |
| noise.enc_e | <= 200 | 144.7 | 177.4 | 115.1 | 145.1 | 143.9 |
| csa_power (own row) | <= 28 uW | 25.6 | 26.1 | 24.5 | 25.4 | 25.8 |
| csa_core_range (own row, 40 samples) | 9 to 30 uW | 23.1 to 28.8 | | | | |
| csa_baseline (own row, 40 samples) | <= 280 e- sigma | 226.8 | 279.7 | 186.4 | | |
| csa_core_mismatch (own stretch row) | <= 0.05 | 0.0525 | | | | |
| noise.csa_jitter_ps (no row) | the share's 60 ps | 95.8 | 103.7 | 86.4 | 94.7 | 97.6 |

csa_core_range and csa_baseline gate from this change on. whittle:miss:core_range and
whittle:miss:baseline have left signoff/pending, and whittle:miss:core_current stays with the figure
above. csa_baseline holds at ss with 0.3 e- to spare. The trial sizing above, whose Krummenacher pair and
mirror are the same size, drew 319.6 e- there, and the sizing predicts 273 e-, so the share has no
margin against a new draw of the layout. The CSA's noise over slope carries 40.8 fF on csa_out, where 15 fF were expected for the disc,
because the disc's input and the wiring to it sit there. The first layout of csa and disc ran the join
91 um along the csa's channel (55.3 fF on csa_out, 119 ps at ss); the csa is mirrored in afe so that
its out track ends next to the disc. Since the jitter bench (doc/jitter.md) judges the channel's jitter
row, csa_jitter has no row of its own. The noise bench still prints csa_jitter_ps, and the CSA share's
miss stays listed as whittle:miss:csa_jitter.

Planted faults of this cell, from the same run: feedback_cap_doubled gives 33.9 to 47.0 mV/fC
(sensitivity fails at all five corners); shorted_net fails LVS (csa_out joined to vcn); cut_spacing
fails DRC (2,470 of ct.2 in the KLayout deck); stale_netlist fails the rebuilt check.

The layout is far wider than the stretch goal. CC (14.2 um square), CN and CP (12.1 um square each) and
the 27 fingers of MN1 and 36 of MP1 lie in one row each, and the long bias devices too. Folding them is
left to the channel's layout issue.

The disc of issue 22 (doc/disc.md) changed the disc's layout and not the csa, but the extraction
numbers the devices anew, so the mismatch samples draw anew. Its sign-off run gives ENC 140.0, 173.4 and
109.9 e- at tt, ss and ff, noise over slope 97.1, 104.6 and 87.9 ps, csa_baseline 210.3, 259.7 and 171.2
e-, a supply of 22.5 to 28.2 uW over the 40 samples at tt and a sigma/mean of 0.0562. The extraction
holds 40.7 fF on csa_out. Two other disc layouts of that change drew a sample at 30.19 uW (csa_core_range)
and a baseline of 296.7 e- at ss (csa_baseline) from the same csa.
