# whittle

whittle sizes the pixel front-ends of the platform's SKY130 work: a charge-sensitive amplifier (csa), a
discriminator (disc) and a 4-bit threshold-trim DAC (trimdac), joined in the channel afe. It builds gm/ID
tables and Pelgrom fits of the kit's transistors from batch ngspice (`whittle table`), sizes the csa and disc
against the channel's budget shares from them (`whittle size afe`), writes the xschem parameters and
netlists, draws the layout with klayout.db from its own primitives, and hands the result to the
machine's sign-off command. The plan is the project's architecture (specification in
`signoff/afe.limits.toml`, open items in `signoff/pending`).

## Set-up

    make          # the main job: netlists and pictures (xschem), layout (build/gds), then `signoff run signoff/afe.toml`
    make test     # the tests (pytest)
    make tables   # gm/ID tables of four devices at five corners and their Pelgrom fits (build/tables)
    make size     # csa and disc sized from the tables: build/gen/design/afe.json, xschem/{csa,disc}.tcl and the netlists

Tools the project needs on PATH: ngspice, xschem, magic, netgen, klayout, and the sign-off command
`signoff`. The kit is sky130A under `$PDK_ROOT`. Python 3.11 with numpy, scipy, pandas, matplotlib,
spicelib (ngspice's raw files), jinja2 (the decks and parameter files that whittle writes), klayout and
pytest (`.ci/run` installs them). xschem needs a `~/.xschem` folder.

## Sign-off

`signoff run signoff/afe.toml` judges DRC, LVS, extraction, the specification over corners and
mismatch, the planted faults and the lock. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means everything that failed stands on `signoff/pending`, which CI prints last.
After it, `python3 -m whittle jitter` holds the jitter bench's figures at each corner to the project's
own checks (doc/jitter.md), and `python3 -m whittle predictions` holds the sizing's predictions of gm,
ENC, the CSA's noise over slope and the core current's spread to the extracted afe (doc/csa.md). A
check that fails must stand on signoff/pending, and one that passes must not.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | schematics drawn with wires (csa.sch, disc.sch, afe.sch), the csa and disc symbols, parameters (csa.tcl, disc.tcl), xschemrc |
| specs/ | the pixel's specification for the sizing (pixel_afe.toml: sensor, operating point, budget shares, wiring) |
| design/ | afe.json, the sizing's result with its operating points and predictions (committed, generated) |
| cells/ | netlists written by `make netlist` and copied by `make design` (committed, generated) |
| whittle/ | the tool: the `whittle` command (cli), kit and corners, ngspice runner (raw files read by spicelib), the templates of its decks and parameter files (whittle/templates, filled by template.py), gm/ID tables and lookup (table), Pelgrom fits, predictions (predict), the sizing of csa and disc (whittle/size), the jitter bench's own checks (jitter), the predictions against a sign-off run (predictions), the run logs' reader and the checks' agreement with the open items (runlog), plots, parameter reader, schematic reader (nets from an xschem drawing), layout primitives and cells (whittle/layout) |
| benches/ | ngspice decks that signoff runs (pulse, noise, offset, jitter) |
| signoff/ | afe.toml, the locked afe.limits.toml, pending |
| tests/ | pytest; tests/faults/*.patch are the planted faults, tests/cases/ the test inputs written here |
| benchmarks/ | table_speed.py, the tables against one `.lib` start per length and VSB |
| doc/ | the design notes and sizing of the csa (csa.md) and the disc with the channel's ports (disc.md), the jitter bench and its checks (jitter.md), with the schematics' pictures (*_schematic.svg, committed, generated), the tables and Pelgrom fits (table.md), the review table (design_review.rst) |

## Other commands

    make netlist     # build/gen/cells/{csa,disc,afe}.spice from xschem
    make schematics  # build/gen/doc/{csa,disc,afe}_schematic.svg, xschem's pictures of the schematics
    make design      # size, then copy build/gen/ to the committed design/, xschem/*.tcl, cells/ and doc/ (a developer's step, never CI's)
    make layout      # build/gds/{csa,disc,afe}.gds from the committed parameters
    make signoff     # the sign-off alone
    python3 -m whittle jitter    # the jitter bench's own checks on the last sign-off run (doc/jitter.md)
    python3 -m whittle predictions   # the sizing's predictions against the last sign-off run (doc/csa.md)
    python3 -m whittle table --help          # the table command's options (doc/table.md)
    python3 -m whittle size afe --spec specs/pixel_afe.toml   # the sizing and its table of rows and shares (doc/csa.md, doc/disc.md)
    python3 benchmarks/table_speed.py        # the tables' speed against one .lib start per L and VSB

`benchmarks/table_speed.py` builds nfet_01v8 at tt on the default grid both ways in one run and checks
that the tables agree. At commit 9edaa85 on this 8-core machine (one ngspice at a time) whittle's one
deck took 10.0 s and the 40 `.lib` starts 221.0 s, a ratio of 22.0. Back to back on the same machine,
commit 72c665d (before the decks came from templates and raw files from spicelib) gave 13.7 s, 248.7 s
and a ratio of 18.2, and commit cdf0c1a gave 12.0 s, 257.8 s and 21.5. Over three such pairs the ratio
ran from 18.2 to 25.4 before the change and from 20.1 to 21.5 after it, on decks that are the same
byte for byte (doc/table.md).

## CI

`.ci/run` installs the Python packages, runs `make test`, builds the gm/ID tables (`make tables`),
sizes csa and disc (`make size`), rebuilds build/gen and the layout, runs the sign-off (PASS or OPEN pass),
the jitter bench's own checks and the predictions' checks, and prints signoff/pending last.

Time budget: 60 minutes on 2 cores, the specification's bound, and each change keeps `.ci/run` under
50. Measured in fresh clones with an empty HOME, held to 2 cores by `taskset -c 0,1` (2026-12-21):

| commit | total | make test | spec check | faults | the rest |
|---|---|---|---|---|---|
| b38477f | 2642 s | 400 s (365 tests) | 1642 s | 185 s | 415 s |
| 70705e5 | 3298 s | 366 s (368 tests) | 2341 s | 214 s | 377 s |

The two runs built the same design and gave the same figures. The spec check, most of it the 120
mismatch samples of the offset bench (40 each at tt, ss and ff) and the jitter bench's five corners on
the extracted netlist, took 1559 to 2341 s on this machine for the same benches. The rest holds the
tables, the sizing, the views, DRC, LVS, extraction and the project's two checks. The run of 70705e5
passed 50 minutes by 5 minutes, with the spec check at its slowest, and stayed inside the
specification's 60. The offset bench's ramps are the place to win time back, which the trim bench
must share (architecture section 9).
