# csa: charge-sensitive amplifier (first cut, before `whittle size`)

Schematic `xschem/csa.sch`, sizes `xschem/csa.tcl`, layout `whittle/layout/csa.py`. References:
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
| load | COUT (MIM, to vss) | sets the CSA's bandwidth: a trade of ENC against rise time |
| core current | MPREF (diode, the iref port), MPR (pseudo-resistor), MPD, MND | MP1 mirrors MPREF through MPR (about 100 MOhm), so the core current is set by iref; MPR's gate sits at MPD's Vsg at MND's current, so R tracks the bias |
| cascode bias | MPA, MNCN, MNB, MPCP | vcn and vcp from the reference |
| Krummenacher network | MNKT (tail), MNK1, MNK2 (lvt pair), MPK3, MPK4 (mirror), MPX, MNX (tail bias) | sets the output's DC level to vbl, discharges CF at constant current (time over threshold), takes sensor leakage |

Only one network holds a DC loop on a gate (issue 5, case 1; doc/design_review.rst): the PMOS gate is
biased through MPR, which sets the current, not the level.

Choices that the simulations drove:
- Krummenacher network with an NMOS (lvt) pair and a PMOS mirror, not the PMOS pair with an NMOS
  mirror: the kit's nfet shows more channel noise per gm than its pfet, and with the mirror in pfets
  ENC at ss fell from 200 to 179 e- (schematic with lumped parasitics, scratch run). The lvt pair keeps
  the tail above 0.1 V with vbl = 0.6 V.
- Cascodes at L = 0.35 um and MPCP at L = 4 um: open-loop gain about 1260 at tt, and MP1 kept 0.26 V
  from triode (p1 = 1.54 V).
- CF drawn at 10.13 fF: the layout adds 1.11 fF between in and out (extracted), so the effective
  feedback capacitance is 11.24 fF, inside the 10.7 to 13.5 fF window of the plan.
- in and out are four channel tracks apart with bias nets between them; the MIMs sit in their own
  row above the pfets, so no other wire runs under a plate.

## Symbol and the channel's top cell

The symbol (xschem/csa.sym) groups its pins by function. The channel's top cell, xschem/afe.sch,
holds one csa with every pin wired to a port of afe, where out becomes csa_out.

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

## Sizes (xschem/csa.tcl)

| device | W (um, total) | L (um) | fingers | operating point at tt (schematic) |
|---|---|---|---|---|
| MN1 | 4 | 0.18 | 4 | 7.07 uA, gm 126 uS, Cgg 3.4 fF |
| MP1 | 8 | 0.35 | 8 | gm 96.6 uS, Cgg 13.7 fF |
| MN2, MP2 | 4 | 0.35 | 2 | gm 129 uS, 86 uS |
| MPREF | 1 | 0.35 | 1 | 1.01 uA (iref 0.7 uA plus Ib 0.31 uA) |
| MPR, MPD (pfet lvt, bulk iref) | 0.42, 8 | 10, 0.5 | 1, 2 | R = 1/gds(MPR) = 106 MOhm |
| MND | 0.42 | 20 | 1 | Ib = 0.31 uA |
| MNKT, MNX, MPX | 0.42 | 4, 4, 2 | 1 | Idis = 58.9 nA |
| MNK1, MNK2 (nfet lvt) | 1 | 1 | 1 | gm 0.754 uS each |
| MPK3, MPK4 | 1 | 1 | 1 | |
| CF, CC, COUT (MIM) | 2.1, 5.3, 3.7 square | | | 10.13, 59.4, 29.6 fF (2 fF/um2 on (W + 0.15) (L + 0.15)) |

Bench conditions: iref = 0.7 uA drawn from the iref port, vbl = 0.6 V, Cdet = 100 fF, 2 fC in 1 ns.

## Hand calculation at tt, beside the benches

Run of the operating point: `ngspice` on cells/csa.spice at tt (the sizes above). Bench values:
`signoff sim signoff/afe.toml pulse --schematic --corner tt` and `... noise ...`, commit a9325dc,
2026-12-20.

| figure | hand | schematic bench | how |
|---|---|---|---|
| open-loop gain A0 | 1260 | | gm (126 + 0.81 x 96.6 uS, k = CC/(CC + Cgg,p) = 0.81) times Rout = (gm2/(gds1 gds2) of each side in parallel) = 6.2 MOhm |
| Ctot at the input | 125.6 fF | | Cdet 100 + Cgg,n 3.4 + CC in series with Cgg,p 11.1 + CF 10.1 + network 1 |
| sensitivity before discharge | 97.8 mV/fC | | 1/(CF + Ctot/A0) = 1/(10.13 + 0.10 fF) |
| sensitivity | 92 mV/fC | 89.9 mV/fC | less about 6 % that the network removes before the peak: the fast half of its current, Idis/2 = 29 nA, over about 4 ns of rise (0.12 fC of 2 fC) |
| ENC, core white noise | 69 e- | | ENC^2 = kT Ctot CF / (Cout,eff q^2) with gamma = 1; Cout,eff = COUT 29.6 + CF (1 - CF/Ctot) 9.3 + drains 4 = 43 fF |
| ENC, Krummenacher | 70 e- | | four weak-inversion devices of 2q (Idis/2) each over gm_k^2, flat to gm_k/(2 pi CF), noise bandwidth gm_k/(4 CF) = 18.6 MHz: 1.11 mV at the output |
| ENC (white parts, at the bench's gain) | 108 e- | 148 e- | sqrt(69^2 + 70^2) = 98 e- at the ideal gain q/CF = 15.8 uV/e-, times 15.8/14.4 for the bench's gain; the bench adds MN1's flicker noise and the kit's nfet noise above gamma = 1 |
| CSA supply power | 17.4 uW | 17.45 uW | 1.8 V x (core 7.07 + MPREF 1.01 + MPA 0.75 + MPCP 0.75 + MPX 0.06 uA) |

The hand ENC covers the white parts only and sits 27 % under the bench; the split by device from
`.noise` (scratch run, ss, lumped parasitics) puts about half the noise power in the network, a
third in the core's white noise and the rest in MN1's flicker noise. ENC is the row with the least
margin.

### Cf window at ss and ff (DR-11)

| corner | MIM CF | with 1.11 fF of layout | figure | bound |
|---|---|---|---|---|
| ss, cap high (2.231 fF/um2, +11.5 %) | 11.29 fF | 12.40 fF | 1/CF = 80.6 mV/fC before losses; extracted bench 66.0 mV/fC | >= 65 mV/fC at ss (plan); >= 50 (specification) |
| ff, cap low (1.778 fF/um2, -11 %) | 9.00 fF | 10.11 fF | 10 fC swing 0.99 V before losses | < 1.05 V (plan) |
| ff, CF doubled (fault) | 18.0 fF | 19.1 fF | 52.3 mV/fC before losses; extracted bench 49.7 mV/fC | < 50 mV/fC |

## Signed-off figures (extracted RC netlist of afe)

Run: `signoff run signoff/afe.toml -j 2 -v`, commits 8683d41 and fb31364 (the same figures), 2026-12-20; verdict SIGNOFF OPEN (the
open rows are on signoff/pending). DRC (KLayout deck and Magic), LVS (22 devices, 6 ports) and PEX
(133.1 fF, 589 resistors) pass for csa and afe. The schematic column is from the runs of the hand
calculation above (commit a9325dc; the schematic and its sizes are unchanged since).

| row | limit | tt | ss | ff | sf | fs | schematic tt |
|---|---|---|---|---|---|---|---|
| pulse.sensitivity_mv_fc | >= 50 | 76.5 | 66.0 | 90.6 | 74.3 | 78.1 | 89.9 |
| noise.enc_e | <= 200 | 173.9 | 193.0 | 150.2 | 179.6 | 170.2 | 147.8 |
| pulse.csa_power_uw (not a row; the power row is the channel's) | | 17.4 | | | | | 17.45 |
| csa_core_mismatch (own row, 40 samples at tt) | 9 to 30 uW | 11.8 to 21.0, mean 16.5, sigma 2.5 | | | | | |
| afe.width_um, afe.height_um (stretch) | <= 55, <= 30 | 67.59, 25.86 | | | | | |

Planted faults of this cell, from the same run: feedback_cap_doubled gives 36.8 to 49.7 mV/fC
(sensitivity fails at all five corners; the 49.7 is ff's); shorted_net fails LVS (csa_out joined to vcn); cut_spacing
fails DRC (680 of ct.2 in the KLayout deck).

The layout is wider than the stretch goal: the long devices (MND at L = 20 um, MNCN and MNB at
8 um, MPR at 10 um) sit in one row each. Folding them is left to the channel's layout issue.
