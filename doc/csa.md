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
| core current | MPREF (diode, the iref port), MPR (pseudo-resistor), MPD, MND | MP1 mirrors MPREF through MPR (about 100 MOhm), so the core current is set by iref; MPR's gate sits at MPD's Vsg at MND's current, so R tracks the bias |
| cascode bias | MPA, MNCN, MNB, MPCP | vcn and vcp from the reference |
| Krummenacher network | MNKT (tail), MNK1, MNK2 (lvt pair), MPK3, MPK4 (mirror), MPX, MNX (tail bias) | sets the output's DC level to vbl, discharges CF at constant current (time over threshold), takes sensor leakage |

The output carries no capacitor of its own. The discriminator's input (15 fF expected) and the
wiring of csa_out load it, and the csa's first cut had a COUT of 29.6 fF on top, which the sizing
below removed.

Only one network holds a DC loop on a gate (issue 5, case 1; doc/design_review.rst): the PMOS gate is
biased through MPR, which sets the current, not the level.

Choices that the simulations drove:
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
| csa_power | <= 28 uW | the CSA's part of the 40 uW row (its margin is 1.15) |
| tot_10fc | <= 230.8 ns | the row's 300 ns over 1.3 |

### How each part is sized

The bias tree is built from unit fingers of the reference diode. MPREF has N fingers of 1 um at the
length of MP1, and MPA and MPX are one such finger each, so every branch current is a ratio of iref
at every corner. MND (equal to MNCN) returns one unit into the diode beside iref, so the diode carries
iref N/(N - 1). That return is a positive loop of gain 1/N, which multiplies the mismatch of MPA and
MND into the core current by 1/(N - 1). The first sizing pass put MND at 20 um to weaken the loop,
and the extracted csa at ss then settled with 3.2 uA in MND instead of 0.2 uA (the kit's ss model has a
negative Pclm at that length, DR-17), so MND keeps MNCN's 8 um. iref is 2 uA. With the first cut's
0.7 uA, a reference large enough for the core-current share runs each of its fingers, and so each of
MP1's, at so little current that the core needs more fingers than the power and jitter shares allow.
No size kept that share (20.8 % short at best).

MP1 has as many fingers as the core current needs at the reference's current density, and its gm/ID
follows from the table. CC is three or four times MP1's gate load (with inp's wiring), which keeps 75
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
| core current | the mirror MP1 to MPREF, and the reference loop above |
| time over threshold | (10 fC - 0.5 fC) over the discharge current, plus tau |
| power | 1.8 V times the diode's, the three units' and the core's currents |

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
| the design | the same search with the wiring of the first layout of csa and disc (in 39.6, inp 50.9, out 39.9 fF) | 92.0 |

Attempts 1 to 3 ran on the wiring of the review's study (13.5 fF on in, 17.1 on inp, 15.5 on
csa_out), and attempt 4 on that of the second extraction (23.5, 36.9 and 19.8 fF); each used the
search grid of its time. The sized csa is larger than the first cut, so its own extraction carries
more wiring, and each pass of sizing and extraction added some. Moving jitter from the
discriminator's share cannot close the gap either, since the row keeps its margin only while the two
shares add in quadrature to 76.9 ps. The miss stands on signoff/pending as whittle:miss:csa_jitter.

## Sizes (xschem/csa.tcl)

The committed sizing (design/afe.json), with its predictions at tt:

| device | W (um, total) | L (um) | fingers | predicted at tt |
|---|---|---|---|---|
| MN1 | 26 | 0.15 | 26 | 11.5 uA, gm 247 uS, gm/ID 21.5, Cgg 27.4 fF |
| MP1 | 23 | 0.5 | 23 | gm 169 uS, gm/ID 14.7, Cgg 57.3 fF |
| MN2, MP2 | 18, 8 | 0.35 | 18, 8 | cascodes |
| MPREF | 5 | 0.5 | 5 | 2.5 uA: iref 2 uA and MND's 0.5 uA |
| MPA, MPX | 1 | 0.5 | 1 | one unit each, 0.5 uA |
| MNCN, MNB, MND | 0.42 | 8 | 1 | one unit each |
| MPCP | 0.42 | 4 | 1 | vcp diode |
| MPR, MPD (pfet lvt, bulk iref) | 0.42, 8 | 10, 0.5 | 1, 2 | pseudo-resistor and its diode |
| MNX, MNKT | 4.62, 0.42 | 4 | 11, 1 | discharge 45.5 nA, a unit over 11 |
| MNK1, MNK2 (nfet lvt) | 4 | 2 | 4 | the network's pair |
| MPK3, MPK4 | 4 | 4 | 4 | the network's mirror |
| CF, CC (MIM) | 2.265, 14.56 square | | | 11.66 and 432.8 fF (whittle/predict.py's MIM at tt) |

The supply current is 15.5 uA at 1.8 V (27.9 uW predicted), of which the core takes 11.5 uA.

## Predictions beside simulation

The predictions are design/afe.json's. The schematic figures are `signoff sim signoff/afe.toml
pulse --schematic --corner C` and `... noise ...` with `--samples 40` for the mismatch rows, on the
committed netlists. The extracted figures are `signoff run signoff/afe.toml -v`, verdict SIGNOFF
OPEN. MN1's gm on the schematic is ngspice's .op of cells/csa.spice through the project's runner
(tests/test_size.py). All runs in this section were made on the design files of commit c6c4491, the
csa alone with 15 fF for the disc on csa_out, whose sizing carries the wiring of the extraction of
commit c3fb9d8. The figures with the disc in place follow in the last section.

| figure | share | predicted tt, ss, ff | schematic tt, ss, ff | extracted tt, ss, ff |
|---|---|---|---|---|
| MN1 gm (uS) | | 247, 219, 287 | 220, 204, 242 | |
| sensitivity (mV/fC) | >= 65 | 73.7, 66.9, 81.7 | 103.5, 80.3, 132.6 | 79.4, 64.4, 100.2 |
| ENC (e-) | <= 154 | 118.9, 139.4, 96.3 | 129.8, 160.8, 105.3 | 151.0, 184.8, 118.9 |
| csa_jitter (ps) | <= 60 | 65.3, 80.4, 49.1 | 54.1, 57.0, 50.2 | 82.2, 87.8, 76.0 |
| baseline sigma (e-, 40 samples) | <= 280 | 250, 277, 225 | 162, 209, 126 | 278, 348, 221 |
| core current, supply power sigma/mean at tt | <= 0.05 | 0.049 | 0.062 | 0.092 |
| CSA supply power (uW) | <= 28 | 27.9 at every corner | 26.2, 26.5, 25.6 | 26.2, 26.7, 25.3 |

Predicted gm lies 12, 7 and 19 % above the .op, most of it the core current (11.5 uA predicted, 10.5
uA in the .op, where MP1 holds a smaller VDS than MPREF). Predicted ENC lies 8, 13 and 9 % under the
schematic. Both stay within the 25 % of the specification's own rows, so whittle:predict:gm and
whittle:predict:enc have left signoff/pending.

The schematic's step is about 25 % above Q/CF (103.5 mV/fC at tt against 83 for CF's 12.1 fF), and
it rises for about 18 ns after the charge, while the extracted step sits near Q/(CF + 1.26 fF of
wiring). The cause of the schematic's excess was not found in this work, and the prediction follows
the extracted figure. Its time over threshold cannot be judged before the discriminator exists.

On the extracted afe the power and the rows' own limits hold. The shares that are missed stand on
signoff/pending with their figures:

| share | extracted, worst corner | miss |
|---|---|---|
| sensitivity >= 65 mV/fC | 64.4 at ss | whittle:miss:sensitivity_share (the row's 50 holds) |
| ENC <= 154 e- | 184.8 at ss | whittle:miss:enc_share (the row's 200 holds) |
| csa_jitter <= 60 ps | 87.8 at ss | whittle:miss:csa_jitter, out of reach (above) |
| baseline <= 280 e- | 348 at ss | whittle:miss:baseline |
| core current <= 0.05 | 0.092 at tt | whittle:miss:core_current |
| every sample's power within 9 to 30 uW (the first cut's row) | 3 of 40 samples above 30 uW at tt, up to 32.4 | whittle:miss:core_range |

The baseline share sits at its edge. The layout of commit c3fb9d8, whose CF and CC differ from this
one's by 0.2 and 1.3 % of their side, gave 213, 266 and 169 e- at tt, ss and ff, and this one gives
278, 348 and 221 e-. Both moved together at every corner, which the draws of the 40 samples do when
the extracted devices are numbered anew. The schematic stays near 160 to 210 e-, so the extraction's
wiring and its fingers drawn one by one add to the spread.

The core current misses by more on the extracted netlist than on the schematic (0.092 against
0.062), and the prediction (0.049) lies under both. A scratch Monte Carlo of the schematic at tt
(40 samples each) pointed at the mirror: four times the area of MPREF, MPA, MPX and MP1 took the
spread from 0.061 to 0.034, four times MPA and MPX alone to 0.052, and four times MNCN, MND and MNB
or MPCP and MP2 left it at 0.059 and 0.061. The same Monte Carlo gives 0.091 on the extracted netlist,
but the schematic with MP1 and MPREF split into single-finger devices, as the extraction lists them,
stays at 0.061 and 0.062. Why the extraction adds half again was not found.

The wiring that the prediction carries comes from the extraction of commit c3fb9d8 (in 39.1 fF, inp
50.3 fF, csa_out 21.9 fF, 1.25 fF between in and out). Sized on it, the csa changed only in CF and CC,
and the extraction of the committed layout holds 39.6, 50.9, 21.9 and 1.26 fF, within 1.2 % of what
the sizing used. The earlier passes had moved these numbers by up to a third each time.

### Cf window at ss and ff (DR-11)

| corner | MIM CF | with 1.25 fF of layout | figure | bound |
|---|---|---|---|---|
| ss, cap high (x1.115) | 13.49 fF | 14.75 fF | extracted 64.4 mV/fC | >= 65 mV/fC (share), >= 50 (specification) |
| ff, cap low (x0.89) | 10.77 fF | 12.03 fF | 10 fC swing 0.83 V | < 1.05 V (plan) |
| any corner, CF doubled (fault) | | | extracted 32.4 to 45.4 mV/fC | < 50 mV/fC |

## Signed-off figures (extracted RC netlist of afe)

From `signoff run signoff/afe.toml` on the design files of the commit that brings this text, with the
disc in afe (doc/disc.md has the run's other figures), verdict SIGNOFF OPEN. DRC (KLayout deck and
Magic), LVS (21 devices and 6 ports for csa) and PEX (267.6 fF of wiring in csa) pass. The sizing
carries the wiring of the first layout of csa and disc (39.9 fF on csa_out), and the extraction holds
39.9 fF on csa_out, 39.7 on in, 51.0 on inp and 1.53 between in and out.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pulse.sensitivity_mv_fc | >= 50 | 80.7 | 65.7 | 100.8 | 80.7 | 81.1 |
| noise.enc_e | <= 200 | 147.3 | 180.1 | 116.8 | 147.2 | 146.9 |
| csa_power (own row) | <= 28 uW | 26.2 | 26.7 | 25.3 | 25.9 | 26.4 |
| csa_core_range (own stretch row, 40 samples) | 9 to 30 uW | 23.3 to 33.5 | | | | |
| csa_baseline (own stretch row, 40 samples) | <= 280 e- sigma | 229.8 | 286.0 | 184.5 | | |
| csa_core_mismatch (own stretch row) | <= 0.05 | 0.084 | | | | |
| csa_jitter (own stretch row) | <= 60 ps | 96.4 | 103.5 | 88.2 | 95.0 | 98.8 |

The sensitivity share (65 mV/fC) now holds at ss, and whittle:miss:sensitivity_share has left
signoff/pending. The CSA's jitter rose from 87.8 to 103.5 ps at ss with the disc in place: its input
and the wiring to it put 39.9 fF on csa_out where the csa alone had 21.9 fF and 15 fF were expected
for the disc. The first layout of csa and disc ran the join 91 um along the csa's channel (55.3 fF on
csa_out, 119 ps at ss); the csa is now mirrored in afe so that its out track ends next to the disc.
Since the jitter bench (doc/jitter.md) judges the channel's jitter row, csa_jitter has no row of its
own. The noise bench still prints csa_jitter_ps, and the CSA share's miss stays listed as
whittle:miss:csa_jitter.

Planted faults of this cell, from the same run: feedback_cap_doubled gives 33.6 to 47.1 mV/fC
(sensitivity fails at all five corners); shorted_net fails LVS (csa_out joined to vcn); cut_spacing
fails DRC (2,470 of ct.2 in the KLayout deck); stale_netlist fails the rebuilt check.

The layout is far wider than the stretch goal. CC (14.6 um square) and the 26 fingers of MN1 and 23 of
MP1 lie in one row each, and the long bias devices too. Folding them is left to the channel's layout
issue.
