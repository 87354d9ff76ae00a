# gm/ID tables and Pelgrom fits (`whittle table`)

Every sizing in whittle starts from measured device data rather than from square-law formulas. The
command `whittle table` simulates the kit's transistors with ngspice over a grid of lengths and bias
voltages and writes one table per device and corner, in the form that the gm/ID starter kit made
familiar. It also simulates Monte Carlo pairs of each device and fits Pelgrom's law to their threshold
and current-factor mismatch. `whittle size` (issue 9 onward) reads both through the lookup in
`whittle/table.py`.

## Running it

`make tables` builds what CI builds: nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt (the
disc's input pair, doc/disc.md) at the five corners of the specification (signoff/afe.limits.toml),
and their Pelgrom fits.

    python3 -m whittle table --devices nfet_01v8,pfet_01v8,nfet_01v8_lvt,pfet_01v8_lvt --corners tt,ss,ff,sf,fs

| option | default | meaning |
|---|---|---|
| --devices | nfet_01v8,pfet_01v8,nfet_01v8_lvt,pfet_01v8_lvt | kit devices (pfet_01v8_lvt from L = 0.35 um) |
| --corners | every corner of the limits file | corner names; each brings its process, temperature and passive corner |
| --out | build/tables | where the tables, plots and run folders go |
| --jobs | the cores this process may use | worker processes, each running one ngspice at a time on one thread |
| --wf | 1 | finger width in um, which should be the one the layout draws (DR-12) |
| --lengths | 0.15,0.18,0.25,0.35,0.5,0.7,1,1.5,2,4 | L in um; each device takes those at or above its minimum |
| --vgs-step, --vds-step | 0.025, 0.05 | V; at most these, and dividing 1.8 V |
| --vsb | 0,0.2,0.4,0.6 | source-bulk voltages in V |
| --pairs | 200 | Monte Carlo pairs a geometry |
| --limits | signoff/afe.limits.toml | the file whose `[[corner]]` tables give the corners |

It prints one line as each run finishes (device, corner or "pelgrom", seconds) and a last line with
the total. The outputs under `--out` are:

| file | what |
|---|---|
| DEVICE/CORNER.csv.gz | the table: a `# key: value` header, then one row a grid point |
| DEVICE/CORNER.png | gm/ID against ID/W for each L, and gm/(2 pi Cgg) and gm/gds against gm/ID, at VDS = 0.9 V and VSB = 0 |
| pelgrom.csv | device, AVT (mV um), Abeta (% um), pairs a geometry, geometries, rms relative residual of each fit (%) |
| pelgrom_geometries.csv | each geometry's sigma of dVT (mV) and of dbeta/beta (%), and the mean dVT |
| pelgrom.png | both sigmas against 1/sqrt(W L), with each device's fit |
| runs/DEVICE-CORNER/ | the deck, its .spiceinit and its log |

Bad input stops the command before anything is written, with one line and exit status 2. This covers
an unknown device or corner, a grid it cannot build, and a missing limits file. An ngspice error stops
it the same way and the line names the run's log. Results are staged and moved into place only when
every run has passed, so a failed run never leaves a table of the new grid beside tables of the old one.

## How a table is simulated

Each device and corner is one ngspice run in its own folder, on one thread, with the .spiceinit that
signoff writes (`set num_threads=1`, `set ngbehavior=hsa`, `set ng_nomodcheck`). The models come from
the kit's combined library, whose section for the corner (`tt`, `ss` and so on, with the corner's
resistor and capacitor files swapped in) we write out as `.param` and `.include` lines. The library's
`.lib` card costs about 6 s a start on this machine; the files one by one load in 0.3 s.

The deck holds one instance of the device per length, all at the finger width, with the drain and
source areas that the layout's netlists give a single finger (0.29 um diffusion). The instances share
the gate, drain and bulk sources, and each drain current passes a zero-volt sense source. For each VSB
the deck runs a nested DC sweep (VGS inside VDS) that saves every instance's operating point, and then
a loop of one-point noise analyses at 1 Hz, one per (VGS, VDS). The sense currents are summed into the
noise output through 1 V/A current-controlled sources, so ngspice's per-device noise summary reads the
drain-current noise of each instance in A^2/Hz. The thermal part (`.id`) is white, so its value at 1 Hz
is the value at any frequency.

The default grid gives 10 lengths x 4 VSB x 37 VDS x 73 VGS = 108,040 rows for a device with
L = 0.15 um. pfets are simulated with negative voltages and tabled as magnitudes, as nfets are.

The deck is written from whittle/templates/table.sp.j2, which reads as the SPICE deck it becomes,
with its `.control` block; jinja2 fills in the device, the corner, its model lines and the grid. The
Pelgrom deck below comes from pelgrom.sp.j2 beside it, and the xschem parameter files that
`whittle size` writes from params.tcl.j2. A template that names a value its caller did not give stops
with an error that names the value, never with an empty string in the deck.

ngspice writes each DC sweep as a binary raw file, which spicelib's RawRead reads. RawRead passes over
a later plot whose header is cut off, and over a tail too short for a header, without an error, so
the runner holds every plot's vectors to the point count in its header and the plots' bytes to the
size of the file. A file that fails either check, a garbled header and a missing file each stop the
run with one line that names the file.

## Columns

| column | unit | meaning |
|---|---|---|
| L, W | um | drawn length, finger width |
| VGS, VDS, VSB | V | bias magnitudes |
| ID | A | drain current through the sense source |
| GM, GDS, GMB | S | ngspice's gm, gds, gmbs |
| CGG | F | cgg plus the overlaps cgso, cgdo and cgbo: everything an AC drive of the gate sees |
| CGS, CGD | F | cgso - cgs, cgdo - cgd |
| CDD | F | cdd plus cgdo and the drain junction capbd |
| VTH | V | ngspice's vth |
| STH | A^2/Hz | thermal drain-current noise |
| SFL | A^2/Hz | flicker drain-current noise at 1 Hz |
| GM_ID, GM_CGG, ID_W, GM_GDS | 1/V, rad/s, A/um, V/V | derived; empty where the denominator is not positive |

ngspice's BSIM4 reports intrinsic capacitances without the overlaps. In the one-point check below
(nfet, L = 0.5 um, VGS = 0.7 V) the overlaps are 0.49 fF of the 2.76 fF that an AC drive of the gate
sees, so the intrinsic value alone would put gm/Cgg 22 % high. GM_ID is left empty at VDS = 0, where
the drain current is numerical residue (1e-30 A) of either sign.

## Looking values up

`whittle.table.load(folder, device, corner)` reads a table and checks it, and `look_up` answers in the
manner of the starter kit's `look_up`:

    from whittle import table
    nfet = table.load("build/tables", "nfet_01v8", "tt")
    nfet.look_up("ID_W", L=0.5, VDS=0.9, VSB=0, VGS=0.75)    # a column at a gate voltage
    nfet.look_up("ID_W", L=0.5, VDS=0.9, VSB=0, GM_ID=10)    # 8.03e-06 A/um
    nfet.look_up("VGS", L=0.5, VDS=0.9, VSB=0, GM_ID=10)     # 0.812 V

As in the starter kit, L defaults to the shortest length, VDS to half the largest and VSB to the
lowest. L, VSB and VDS are interpolated linearly between grid points, and VGS by a monotone cubic
(PCHIP). A point that lies on the grid uses that grid point alone. By gm/ID, the lookup works on the
part of the curve from its peak towards strong inversion. Where that part is not monotonic it takes
the highest gate voltage at which gm/ID falls through the value. The kit's pfet_01v8 at L = 0.15 um
shows such a case. At VDS = 0.9 V its gm/ID falls to 14.0 at VGS = 0.35 V, rises to 15.1 at 0.56 V,
and only then falls for good, so a request for 14.5 gives 0.63 V.

A request off the grid fails and names the axis and its range, for example `L = 4.5 um is outside
the table's grid (0.15 to 4 um)`, and a gm/ID beyond the curve's reach fails with the reach. Nothing
is extrapolated. A missing table says to run `whittle table`, and a table whose header, columns,
values or grid are damaged does not load.

At L = 0.5 um, VDS = 0.9 V, VSB = 0 and gm/ID = 10, the `make tables` run of commit 045d26c on 2 cores
gives:

| device | corner | VGS (V) | ID/W (uA/um) | gm/(2 pi Cgg) (GHz) | gm/gds | STH / (4 k T gm) |
|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 0.812 | 8.03 | 3.99 | 92.6 | 1.95 |
| nfet_01v8 | ss (85 C) | 0.791 | 5.88 | 3.02 | 94.3 | 2.07 |
| nfet_01v8 | ff (-40 C) | 0.846 | 12.2 | 5.81 | 90.9 | 1.79 |
| pfet_01v8 | tt | 1.073 | 2.02 | 1.16 | 127.3 | 0.95 |
| pfet_01v8 | ss (85 C) | 0.966 | 1.42 | 0.87 | 144.6 | 0.94 |
| nfet_01v8_lvt | tt | 0.704 | 8.88 | 4.84 | 102.2 | 1.85 |

The last column is the kit's channel-noise factor gamma. The nfets carry about twice the 2/3 of a long
channel, and the pfet about 0.95. The csa's notes found the same in its noise split.

## Pelgrom fits

Each device gets one netlist at tt with the kit's mismatch section (`tt_mm`) and seed 11. It holds 200
pairs of each of six geometries, from the minimum (W = 0.42 um, L = the device's minimum) through
0.5 x 0.5, 1 x 1, 2 x 2 and 3 x 3 to 5.5 x 5.5 um (30 um2). One DC sweep of the common gate, with the
drains at 0.9 V, gives every device's ID(VGS). For each device we take the constant-current threshold,
where ID = 100 nA x W/L, and the current factor from the chord of sqrt(ID) between VT + 0.2 V and
VT + 0.5 V. dVT and dbeta/beta are the differences within a pair. The fit sigma = A / sqrt(W L) runs
through the origin and weighs each geometry by its relative residual.

From the `make tables` run of commit 045d26c, 200 pairs a geometry:

| device | AVT (mV um) | rms residual | Abeta (% um) | rms residual |
|---|---|---|---|---|
| nfet_01v8 | 5.48 | 37 % | 0.141 | 35 % |
| pfet_01v8 | 8.00 | 3.3 % | 0.150 | 31 % |
| nfet_01v8_lvt | 7.60 | 5.9 % | 0.027 | 83 % |
| pfet_01v8_lvt | 13.76 | 5.8 % | 1.58 | 7.5 % |

The pfet_01v8_lvt row comes from `python3 -m whittle table --devices pfet_01v8_lvt` on the code of
commit c6c4491 (the same seed and geometries); its own mismatch card was not compared with the fit.

The kit's mismatch is in the threshold alone. Its cards give one device's delvto a sigma of
A / sqrt(W L), with A = 3.356, 5.856 and 5.456 mV um for these three devices. A pair's difference
carries sqrt 2 times that, so 4.75, 8.28 and 7.72 mV um. The pfet and the lvt nfet follow Pelgrom's
law closely and land 3.4 % and 1.6 % under those values. nfet_01v8 multiplies its mismatch by a
geometry factor that grows in small devices (4.15 at 0.42 x 0.15 um, 1.99 at 0.5 x 0.5 um, 1.35 at
1 x 1 um, 1.01 at 5.5 x 5.5 um). Its sigmas therefore bend away from a straight line (84 mV at the
minimum against 0.79 mV at 30 um2), and the fit's residual of 37 % says so. Put through the same fit,
the kit's own sigmas give 5.83 mV um, and the Monte Carlo value lies 6 % under it. A matched nfet_01v8
pair of 1 um2 or more is better served by the four larger geometries alone, which fit 4.98 mV um with
a 13 % residual. Since the kit models no current-factor mismatch, Abeta is only what a threshold shift
does to the slope through mobility degradation and velocity saturation. It stays under 0.2 % um.

## Checks

These checks run in `make test` on a small table set that the tests build through the command itself
(nfet_01v8 and pfet_01v8 at tt and ss, L = 0.18, 0.5 and 1 um, VSB = 0 and 0.3 V, 100 pairs). The
figures below come from that table set and tests/cases/one_point.sp, run with the tests' own command
lines at commit 9c23227.

| check | second source | at | found |
|---|---|---|---|
| gm/ID and ID/W | direct .op through the kit's `.lib` card (tests/cases/one_point.sp) | nfet L 0.5, VGS 0.7, VDS 0.9, VSB 0.3 V | 19.927 against 19.927 1/V, 0.6286 against 0.6286 uA/um |
| the same, half a VGS step off the grid | direct .op at VGS 0.7125 V | same | ID 0.8031 against 0.8028 uA, within 0.5 % |
| gm/ID and ID/W of the pfet | direct .op | pfet L 0.5, VGS 0.9, VDS 0.9, VSB 0.3 V | 17.265 against 17.265 1/V |
| CGG and CDD | AC drive of the gate, then the drain, at 1 MHz | the nfet and pfet points above | nfet CGG 2.764 against 2.760 fF, CDD 0.6808 against 0.6808 fF, pfet CGG 1.906 against 1.905 fF, all within the test's 2 %; CGG less the overlaps must fail |
| STH | hand: 4 k T gamma gm with the plan's gamma = 1.9 for nfet_01v8 | nfet L 0.5, VGS 0.9, VDS 0.9 V, VSB 0 | 3.598e-24 against 3.654e-24 A^2/Hz, within the test's 20 % |
| STH and SFL | a noise run of the one device in the same deck | same | equal to 0.2 % |
| AVT | hand: the kit's parameter for a pair, sqrt 2 x 5.856 mV um | pfet_01v8 | within 12 %; the single-device value must fail the same test |
| AVT | hand: the kit's sigmas with nfet_01v8's geometry factor, through the same fit | nfet_01v8 | within 12 %, and each geometry within 30 % |
| the fit | synthetic pairs with AVT = 5 mV um (numpy, seed 7) | six geometries, 2,000 pairs | within 3 % |

The tests also hold the lookup at, inside and just past every edge of the grid, the gm/ID branch rule
on curves that rise again, every damaged or missing table, and each kind of bad input to the command.

## Speed

On 2 cores (`taskset -c 4,5`), `make tables` at commit 045d26c took 2 min 24 s for the 15 tables and
the three Pelgrom netlists. A table run takes 13 to 15 s, most of it in the loop of noise analyses,
and a Pelgrom netlist 20 to 25 s. `benchmarks/table_speed.py` sets this against the way without
whittle, which is one `.lib` start per length and VSB on the same grid, here for nfet_01v8 at tt. The
README gives its ratio and the run.

The templates and spicelib's reader left the tables as they were. At commit cdf0c1a the decks of all
four devices at the five corners, on the default grid and on the tests' small one, the Pelgrom decks
and both parameter files come out byte for byte as those of commit 72c665d. `make tables` at
72c665d on the 8-core machine and in the 2-core CI run of cdf0c1a (README) gave the same unzipped
contents of all 20 tables, pelgrom.csv and pelgrom_geometries.csv (`cmp`).

The benchmark ran in three pairs on the 8-core machine, the code before the change and after it back
to back, one run at a time:

| pair | code | whittle's one deck (s) | 40 `.lib` starts (s) | ratio |
|---|---|---|---|---|
| 1 | 72c665d | 10.6 | 229.2 | 21.6 |
| 1 | the change before commit | 13.3 | 266.4 | 20.1 |
| 2 | 72c665d | 11.0 | 279.6 | 25.4 |
| 2 | the change before commit | 11.7 | 250.3 | 21.5 |
| 3 | 72c665d | 13.7 | 248.7 | 18.2 |
| 3 | cdf0c1a | 12.0 | 257.8 | 21.5 |

The first two pairs ran on the change's tree before its last tidying of the templates, whose decks
are the same byte for byte as cdf0c1a's, and short tests ran on other cores during pair 1. Since
ngspice runs the same deck on both sides, the spread of up to 22 % between runs is the machine's own.
Timing the Python side of one table build alone (two builds on each side) gave 0.4 to 0.7 s before
and after. Rendering the template takes 15 to 22 ms against about 1 ms for the old string joins, and
reading one 2.9 MB raw file takes about 5 ms with either reader.
