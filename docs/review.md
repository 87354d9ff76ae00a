# Review table

One row per finding of the design review of the plan (DR-1 to DR-12): the test or run that shows it
holds, or the issue that will build it. Runs name their command; the figures they gave are in the
documents named.

| DR | what holds | shown by | state |
|---|---|---|---|
| DR-1 | one threshold voltage per corner, from the nominal run; fixed 0.5 fC target | the trim bench and its +10 mV baseline test | not built: trim bench (issue "whittle size trimdac and the trim") |
| DR-2 | dac rows at all five corners, 40 samples each | signoff's spec log of the dac bench | not built: dac bench |
| DR-3 | benches probe only afe's ports; csa_out is a port of afe, labelled on metal in the top cell | `benches/pulse.sp` and `benches/noise.sp` probe v(csa_out) only; `tests/test_layout.py::test_afe_ports_are_labelled_on_metal`; `signoff run signoff/afe.toml` catches feedback_cap_doubled with a figure (36.8 to 49.7 mV/fC, docs/csa.md) | built (csa) |
| DR-4 | `afe:spec:ROW/schematic` rows pass the lock while a cell is undrawn | with the row `afe:spec:enc/schematic` added to signoff/pending, `signoff run signoff/afe.toml --only lock` gave LOCK PASS (2026-12-20, commit a9325dc); the row was then taken out | held; csa was drawn in the same change, so no such row stands |
| DR-5 | generators write only under build/gen/; [[rebuilt]] compares committed and rebuilt; `.subckt NAME`, no sch_path | `make netlist` (Makefile), `[[rebuilt]]` in signoff/afe.toml (rebuilt PASS in the run of docs/csa.md), `tests/test_netlist.py` | built (cells/*.spice); design/ and the xschem parameters follow `whittle size`. Not shown: a patch that makes a committed netlist stale and fails rebuilt |
| DR-6 | bipolar trim: I(outp) - I(outn) = (2 code - 15) Iu | dac bench | not built: trimdac |
| DR-7 | parasitics "rc" on every cell; channel rows name cell afe | `[library] parasitics = "rc"` in signoff/afe.toml; signoff's pex gives afe 133.1 fF and 589 resistors (run of docs/csa.md), and the rows simulate that netlist | built |
| DR-8 | trim trip point by .op per code | trim bench run count | not built |
| DR-9 | jitter bench trnoise step and static check | jitter bench | not built |
| DR-10 | `whittle check --mc 40` simulates mismatch only for offset, trim and DAC | test counting planned runs | not built: whittle check |
| DR-11 | Cf in the 10.7 to 13.5 fF window, MIM corner factors applied | docs/csa.md (hand calculation at ss, cap high: +11.5 %, and at ff); pulse bench at ss, 66.0 mV/fC extracted | built (CF 10.13 fF drawn, 11.24 fF with the extracted in-out coupling) |
| DR-12 | tables at the layout's finger width | `whittle table --wf` (default 1 um, the csa's core fingers) writes the width into each table; `tests/test_table.py::test_gm_id_and_id_w_against_a_direct_operating_point` holds table gm/ID and ID/W against a direct operating point of the same 1 um finger within 0.2 % (doc/table.md) | built |
