Design review
=============

This is the project's one review table. It holds the findings of the plan's review (DR-1 to DR-12),
the two cases of the second review (issue 5), the second round of the plan's review, held after the
csa was signed off (DR-13 to DR-18), a case that the jitter bench brought up (case 3, issue 11), and
the third round of the plan's review, held after the jitter bench measured the channel, on the disc's
timing and the order of the remaining work (DR-19 to DR-23), and the fourth round, on the trim DAC, the
floorplan, the trim bench and the CI budget (DR-24 to DR-30). Each row gives the failing case, how
serious it is, what the project did about it, and the test or run that shows the fix holds. A row whose
part is not built yet names the part that will build it.

We grade severity by what the case would do to a signed-off channel. A high case lets a row pass
while the channel fails, or lets a planted fault go uncaught. A medium case costs a check its budget,
mispredicts a size or stops a run. A low case blocks the flow without a wrong figure. The plan's
review grades DR-13 to DR-30 itself, and we keep its grades.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 27 27

   * - case
     - severity
     - failing case
     - fix, or the reason for none
     - shown by
   * - DR-1
     - high
     - The trim bench took the threshold from each sample's own pulse, so the CSA's baseline mismatch
       cancelled out of the threshold spread.
     - One threshold voltage per corner for all samples, from the nominal run, with a fixed 0.5 fC
       target. Not built yet. The trim bench will build it.
     - The trim bench and a test that shifts one sample's baseline by 10 mV (with the trim bench).
   * - DR-2
     - high
     - The DAC rows had mismatch samples but no corners, so they ran at tt alone.
     - The locked rows dac_dnl and dac_monotonic list all five corners, and the dac bench
       (benches/dac.sp) runs on the extracted trimdac at each of them with 40 samples (doc/trimdac.md).
     - signoff's lock check holds the rows. The spec check of ``signoff run signoff/afe.toml`` runs the
       dac bench 200 times, 40 samples at each of the five corners (doc/trimdac.md).
   * - DR-3
     - high
     - Benches that probe inner nets give void runs under a layout fault, so no such fault is caught.
     - csa_out is a port of afe, labelled on metal in the top cell, and the benches probe ports only.
       Built for the csa and the disc (vth and hit are labelled in the top cell too). The disc and trim
       DAC faults follow the trim bench and the DAC.
     - ``tests/test_layout.py::test_afe_ports_are_labelled_on_metal``. The faults check of
       ``signoff run signoff/afe.toml`` fails feedback_cap_doubled's sensitivity row with a figure
       (doc/csa.md).
   * - DR-4
     - low
     - While a cell is undrawn signoff asks for a ROW/schematic pending row, which the locked list
       seemed to forbid.
     - None needed. The lock admits such rows. The csa was drawn in the same change, so none stands.
     - ``signoff run signoff/afe.toml --only lock`` gave LOCK PASS with ``afe:spec:enc/schematic``
       on signoff/pending (commit a9325dc).
   * - DR-5
     - high
     - The generators wrote into the committed paths, so the rebuilt check compared each file with
       itself and a stale netlist would be signed off.
     - Generators write only under build/gen/. The rebuilt check compares cells/\*.spice with the
       rebuilt netlists, which hold ``.subckt NAME`` and no sch_path line. design/ follows
       ``whittle size afe``.
     - ``tests/test_netlist.py``. The planted fault stale_netlist changes MN1's width in
       xschem/csa.tcl, and the rebuilt check fails on it (cells/afe.spice differs) in
       ``signoff run signoff/afe.toml --only faults`` at commit 91c4f10.
   * - DR-6
     - high
     - A trim DAC that feeds one load cannot trim the samples whose offset lies on the other side.
     - Each bit steers its current to one load or the other, so I(outp) - I(outn) = (2 code - 15) Iu
       (xschem/trimdac.sch, doc/trimdac.md).
     - ``tests/test_dac_bench.py``, whose ideal stand-in gives +Iu from each output's side and
       +15 Iu at code 15, and ``tests/test_trimdac_size.py::test_predicted_step_against_the_disc_at_tt_and_ff``,
       where codes 7 and 8 put the disc's trip 0.8 mV under and 1.2 mV over its input (doc/trimdac.md).
   * - DR-7
     - high
     - Only the csa had RC extraction, so the channel rows never ran on resistors.
     - ``parasitics = "rc"`` for every cell, and the channel rows name afe.
     - signoff's pex report for afe (133.1 fF, 589 resistors in the run of doc/csa.md), which the rows
       simulate.
   * - DR-8
     - medium
     - Searching each sample's trim code by transients costs about 51 minutes on 2 cores.
     - The trip point by one .op per code and one pulse per sample. Not built yet. The trim bench will
       build it.
     - The trim bench's run count in its log.
   * - DR-9
     - medium
     - The jitter bench at a 50 ps noise step takes 7 to 10 minutes a corner.
     - A 4 ns noise step, 1/17.7 of csa_out's f-3dB at worst, and 50 pulses 500 ns apart, past the
       CSA's ringing after a pulse. The extracted afe costs 2.6 ms a time point, so a corner still takes
       8 to 9 minutes (doc/jitter.md).
     - The static check, ``whittle jitter``'s static_noise, within 1 % at every corner, and the cost per
       corner in doc/jitter.md.
   * - DR-10
     - medium
     - ``whittle check --mc 40`` ran every bench for every sample, past five hours on 2 cores.
     - Samples only for the mismatch figures. Not built yet. ``whittle check`` will build it.
     - A test that counts the runs ``whittle check`` plans.
   * - DR-11
     - high
     - A Cf of 17.6 fF or more fails the sensitivity row at ss, where the kit's MIM is 11.5 % high.
     - ``whittle size afe`` takes the least CF that keeps 10 fC under 1.05 V at the low MIM corner and
       predicts every MIM with its corner factor. CF is drawn at 11.7 fF, 13.2 fF with the extracted
       coupling. The factor scales the MIM's area alone, while the kit also moves its edge, so CF reads
       14.05 fF at ss and 9.58 fF at ff against 13.01 and 10.38 predicted (whittle:size:mim_corners).
     - ``tests/test_predict.py::test_mim_at_its_corners``, the pulse bench at ss on the extracted afe
       (66.4 mV/fC) and the Cf window in doc/csa.md.
   * - DR-12
     - medium
     - Tables taken at one reference width mispredict the drain current at another finger width.
     - Tables are taken at the layout's finger width (``whittle table --wf``, default 1 um).
     - ``tests/test_table.py::test_gm_id_and_id_w_against_a_direct_operating_point`` (doc/table.md).
   * - case 1
     - high
     - Two Krummenacher networks, one on each gate of the inverter core, leave its current undefined.
     - The csa has one network, on the NMOS gate. The PMOS gate is biased from the reference mirror
       through a pseudo-resistor, which sets the current.
     - ``tests/test_review_cases.py`` runs the case deck below. The project's row csa_core_range
       holds the CSA's power in 40 mismatch samples at tt within 9 and 30 uW on the extracted afe, and
       gates (23.1 to 28.8 uW in the sign-off run, doc/csa.md).
   * - case 2
     - high
     - The jitter bench's noise sources stand for the CSA alone, so the discriminator's own noise is
       left out.
     - A second source in series with vth for the discriminator's input-referred noise, sized from its
       .noise with a DC loop holding it at its trip point (benches/jitter.sp).
     - ``whittle jitter``'s disc_noise check at every corner, and
       ``tests/test_benches.py::test_jitter_bench_disc_noise_of_the_stand_in``.
   * - DR-13
     - high
     - The CSA's baseline spreads about 950 e- at ss, which a 4-bit trim cannot bring to 60 e-.
     - The threshold budget of the architecture, split between the CSA baseline and the disc offset.
       ``whittle size afe`` sizes the Krummenacher pair and mirror for the baseline share and the disc's
       pair for the offset share, which no pair within the CSA's 15 fF load meets (doc/disc.md). The
       trim is not built yet.
     - The project's rows csa_baseline and disc_offset on the offset bench (40 samples at tt, ss and
       ff). csa_baseline is met (279.7 e- at ss) and gates; disc_offset is missed and listed
       (``whittle:miss:disc_offset``). The trim bench is to come.
   * - DR-14
     - high
     - Jitter on the extracted afe reaches 81 ps at ss before the disc's load and own noise.
     - The jitter budget on the extracted netlist with the disc's input load. ``whittle size afe``
       sizes the disc within the 15 fF the CSA is sized for, predicts the CSA's noise over slope with
       csa_out's wiring from the extraction of csa and disc together, and the disc's own noise over the
       same slope.
     - The jitter bench at five corners on the extracted afe, which misses the row (360.7 ps at ss,
       listed as afe:spec:jitter). Noise over slope falls short by three to four times (case 3).
   * - DR-15
     - medium
     - trnoise does not repeat under a fixed seed, so a met jitter row would fail CI at random.
     - trrandom sources and 50 counted pulses, three standard errors inside the margin.
     - ``tests/test_benches.py::test_jitter_bench_repeats_under_one_seed``.
   * - DR-16
     - medium
     - A threshold taken from the schematic sits about 500 e- high on the extracted netlist.
     - The trim bench takes the threshold from a nominal 0.5 fC pulse on the same netlist. The pulse
       bench does so already for its 10 fC time over threshold. The trim bench is not built yet.
     - The trim bench's log and a test against the pulse bench at tt.
   * - DR-17
     - medium
     - The kit's ss models stop in .op on a BSIM4 check (Pclm < 0) with only ``set ngbehavior=hsa``.
     - Every ngspice run that the project starts writes ``set num_threads=1``, ``set ngbehavior=hsa``
       and ``set ng_nomodcheck`` into its .spiceinit (whittle/spice.py).
     - ``tests/test_review_cases.py::test_csa_operating_point_at_ss_through_the_projects_runner``.
   * - DR-18
     - medium
     - An AC-coupled disc input misses the jitter share and lets the baseline drift with the hit rate.
     - The disc stays DC-coupled to csa_out (xschem/afe.sch, doc/disc.md).
     - The row csa_baseline and the noise bench's csa_jitter_ps on the extracted afe with the disc in
       place (both missed, listed on signoff/pending).
   * - case 3
     - high
     - The sizing and the jitter budget take the channel's jitter as noise over the slope at the
       threshold, but the disc's pair gathers the input's noise until csa_out has flattened. On the
       extracted afe the spread is 3.2 to 4.3 times noise over slope.
     - None yet. The disc must decide while csa_out is steep, and the sizing must predict the
       gathering. The jitter row stays open (doc/jitter.md).
     - ``whittle jitter``'s noise_over_slope check, which fails at every corner and is listed as
       ``whittle:jitter:noise_over_slope``.
   * - DR-19
     - high
     - The jitter shares left the row no margin. A CSA at 60 ps and a disc at 45 ps add to 75 ps, a
       decision that stretches that by 1.25 reaches 93.8 ps, and the margin of 1.3 leaves 77 ps. The
       sizing also read 12 % low against the extraction at ss, so a CSA sized to 60 ps would come out
       near 67 ps.
     - Issue 22 (the disc's timing) sizes to these shares. The sizing holds the channel's spread to
       the row's 100 ps over the margin, 76.9 ps, the CSA's noise over slope to 55 ps, the disc's own
       noise to 25 ps and the spread to 1.25 times noise over slope, and predicts the spread from the
       disc's decision (doc/disc.md). No disc of its grid keeps them at 6 uW on this layout's wiring, so
       they stand out of reach with the attempts in doc/disc.md, and whittle:miss:disc_timing and
       whittle:miss:csa_jitter list them.
     - The jitter bench at five corners on the extracted afe, with the predicted channel jitter within
       25 % of jitter_ps, which ``python3 -m whittle predictions`` checks. In the sign-off run of issue
       22 the spread is 140.4 to 221.9 ps, 1.67 to 2.32 times noise over slope, and the prediction
       holds at 0.90 to 1.12 of it (doc/jitter.md).
   * - DR-20
     - high
     - The trim bench took each trip point by .op or .dc after alterparam (DR-8). On the extracted afe
       such a point needs gmin stepping and takes over 15 minutes a sample, where a transient ramp of
       vth takes about 11 s.
     - Not covered yet. The trim bench's issue (step 11 of the plan's order of work) will build it
       with transients only. The code bits become afe ports driven by sources, a slow ramp of vth finds
       each trip point, two codes give the LSB and one more ramp checks the chosen code, and the ramps
       are shared with the offset bench.
     - The trim bench's log, which counts its ramps, and its 2-core CI time in the README. Both come
       with the trim bench.
   * - DR-21
     - medium
     - Light disc nodes cost offset. A decision within a few ns needs about a fifth of today's mirror
       area, which raises the disc's offset from about 4.25 to 4.68 mV. The untrimmed sigma at ss is
       already 523 e- (286 e- of baseline and 438 e- of disc offset), and the 0.107 of it that a 4-bit
       trim leaves is 56 e-, with no margin on the 60 e- row.
     - Issue 22 (the disc's timing) sizes the disc's offset with its timing. The sizing holds the
       untrimmed threshold sigma to 430 e-, which leaves 46 e- after the trim, and keeps the disc's own
       share at the 280 e- of its row. Where offset and timing cannot both be kept, the search takes the
       candidate nearest to the untrimmed threshold and the channel's spread together, and shows the
       trade in a table of attempts (doc/disc.md).
     - The offset bench's threshold_e over 40 samples at tt, ss and ff in a row of its own in
       signoff/afe.toml (threshold_untrimmed). In the sign-off run of issue 22 it is 477.9, 576.2 and
       389.7 e-, a miss listed as whittle:miss:threshold, and the trim would leave about 62 e- at ss.
   * - DR-22
     - medium
     - The plan claimed the jitter row on an afe without the trim DAC, whose switch drains and wiring
       then land on load_in and load_vth. In the review's schematic study 51 and 23 fF there added
       13 ns to the disc's decision, about 0.18 ns a fF.
     - Not covered yet. The trim DAC's issue (step 9 of the plan's order of work) sizes, draws and
       places trimdac before the compact floorplan, and the floorplan's issue (step 10) claims the
       jitter row on an afe that holds it. The plan has the disc's timing count the DAC's drains from
       the start.
     - The run that claims the jitter row names an afe with trimdac placed (with the floorplan).
   * - DR-23
     - medium
     - CI on 2 cores took 2199 s with the 4 ns jitter bench (its spec check 1559 s, about 52 core-min
       against the 25 planned), and the trim and dac benches and a finer jitter step would pass
       45 minutes. The plan's 300 ns for the ringing after a pulse was short, since a 2 fC pulse rings
       until about 700 ns at ss.
     - Partly covered. doc/csa.md (the ringing after a pulse) explains the ringing as the
       Krummenacher network's DC loop and gives its period, damping and phase margin at five corners.
       The rest follows each issue. Each issue that adds a bench writes its 2-core wall time in the
       README and keeps .ci/run under 50 minutes, and issue 22 writes its own.
     - ``.ci/run`` under ``taskset -c 0,1`` on a clean clone in each issue's closing run, with its time
       in the README. The scratch runs of doc/csa.md for the ringing.
   * - DR-24
     - high
     - The benches of the plan's items 9 to 12 did not fit CI. A trim bench of three ramps a sample, the
       disc_input_shrunk fault repeating the threshold row and the dac bench would add about 50 minutes on
       2 cores to a run that takes 27 minutes on quiet cores.
     - Open. The plan's section 9 now budgets CI part by part. This issue adds the dac bench, 200 runs
       and as many again for the dac_msb_halved fault, and measures them and the whole run on 2 cores
       with nothing else running (README). At b940f59 the dac bench takes 3.2 s a run and its fault
       3.7 s, 23 core-minutes together against the plan's 5, and the whole run 77 minutes on this
       machine, over the 50 planned. At f1959e1, with the hits bench, it took 42 minutes on the same
       kind of machine, which ran the same benches about 2.5 times faster. The trim bench's issue
       shares the offset bench's runs.
     - ``.ci/run`` under ``taskset -c 0,1`` on a clean clone, with its split in the README, at each of
       the plan's items 9 to 12.
   * - DR-25
     - high
     - The plan claimed the jitter row with no condition on the offset, so the trim bench that follows
       could no longer buy matched area on csa_out or the disc's nodes without failing a gating row.
     - Not covered yet. The issue that claims the jitter row on the compact channel (the plan's item 11)
       sizes the disc's decision and offset together and claims the row only with the untrimmed
       threshold share held.
     - The floorplan's sign-off run, jitter and threshold_untrimmed at tt, ss and ff from one run.
   * - DR-26
     - medium
     - The trip moves by 2 Iu / gm a code, and the pair's gm rises by 1.2 from ss to ff while the offset in
       mV does not, so a span of +-2.7 sigma at ss covers about +-2.25 sigma at ff and about one sample in
       40 clips there.
     - trimdac mirrors a reference port of its own, itrim. The plan's fix drives it with a current
       proportional to absolute temperature, which falls at cold where gm rises: the LSB would shrink by
       0.54 from ss to ff instead of 0.84, and about 5 samples of 40 would clip at ff. The benches drive
       itrim with a constant current instead, and the sizing holds the clipping with a share of its
       own, at most one sample of the row's 40 expected past the span at tt, ss and ff (0.83 at ff).
       doc/trimdac.md gives the arithmetic.
     - ``tests/test_trimdac_size.py::test_predicted_step_against_the_disc_at_tt_and_ff``: the committed
       disc with the committed trimdac on its loads moves its trip by 1.970 and 1.800 mV a code at tt and
       ff, against 1.957 and 1.751 predicted. The trim bench judges the span at tt, ss and ff (the plan's
       item 12).
   * - DR-27
     - high
     - A switch with its gate at a rail is in triode at the disc's loads, so each bit's whole net, the
       units' drains and the array's wiring, lands on load_in or load_vth, 10 to 25 fF a side, against the
       3 fF counted.
     - Each bit's switch pair sits on a cascode, MC0 to MC3 with their gates at ground, which the sizing
       holds saturated 0.21 V or more above the load at every corner (doc/trimdac.md). The units' nets
       stay behind the cascodes.
     - The capacitance into outp and outn of the extracted trimdac at codes 0, 7, 8 and 15, an AC run
       recorded in doc/trimdac.md, against the unit nets' extracted wiring. The extracted afe's
       capacitance on load_in and load_vth comes with the placement (the plan's item 9, second part).
   * - DR-28
     - medium
     - Room for the draw counted row by row left a correct relayout failing one gating row about one
       time in five.
     - One failure budget of 1 in 20 a relayout. The trim DAC's sizing holds the MSB step's DNL at 3.7
       predicted sigmas inside the row at every corner and prints the room (spec trim.dnl_sigmas). The
       CSA's mismatch rows get their room with the DAC's placement in afe (the plan's item 9).
     - ``whittle size trimdac``'s report, dac_dnl at 0.491 LSB at ff for 3.7 sigmas, and the dac rows in
       CI's sign-off run. The CSA's part with the placement.
   * - DR-29
     - low
     - The CSA's 28 uW share cannot keep every sample of csa_core_range under 30 uW with room.
     - Not covered yet. The CSA's power share becomes the lesser of 28 uW and what keeps the mean plus 3.5
       sigma under 30 uW, with the placement (the plan's item 9).
     - csa_core_range in CI, with the placement.
   * - DR-30
     - low
     - A ramp window cut to the design's spread finds no crossing for the disc_input_shrunk fault's
       offset, so the run is void and the fault is not caught.
     - Not covered yet. The trim bench's issue (the plan's item 12) sizes each ramp's window to cover the
       fault's offset.
     - The fault in CI, failing threshold_dispersion with a figure.
   * - issue 36
     - high
     - After 20 and 40 fC hit fires twice, because MNK1 in triode swings km.
     - None yet. A low-VT mirror mends it but spreads csa_baseline past 280 e- (doc/csa.md).
     - The hits bench and the one_hit rows.

Case 1: two DC loops on one inverter leave its current undefined
----------------------------------------------------------------

The plan biased each gate of the AC-coupled inverter core with its own Krummenacher network. Both
networks integrate onto a gate, so each drives the output to its own reference plus its own offset,
and nothing fixes the current through the core.

The case deck tests/cases/two_networks.sp holds the plan's two-network core and offsets the two
references by 0 and by 3 mV either way. ``tests/test_review_cases.py`` runs it at tt and 27 C through
the project's runner and holds each current below to within a factor of 10. The figures are those of
its run at commit 91c4f10.

=====================  ==========================  ===================
offsets (A, B)         output (V)                  MN1 drain current
=====================  ==========================  ===================
0 mV, 0 mV             0.551                       1.57 uA
+3 mV, -3 mV           0.551                       2.0 nA (starved)
-3 mV, +3 mV           0.551                       47 uA (flooded)
=====================  ==========================  ===================

The csa does it differently. Its one Krummenacher network sits on the NMOS gate, which is the input.
It sets the output level and discharges CF. The PMOS gate is biased from the reference diode MPREF
through the pseudo-resistor MPR (about 100 MOhm, set by MPD at the current Ib of MND), so MP1 mirrors
MPREF and fixes the core current. The project's row ``csa_core_range`` in signoff/afe.toml holds
the CSA's supply power between 9 and 30 uW in each of 40 mismatch samples at tt on the extracted
netlist. The sized csa draws 26.2 uW and spreads from 21.1 to 32.4 uW over the samples, so the row
is printed as a stretch row and the miss stands on signoff/pending. doc/csa.md gives the run.

Case 2: the jitter figure leaves out the discriminator's own noise
------------------------------------------------------------------

An ngspice transient carries no device noise, so noise sources sized from the CSA's .noise stand for
the CSA alone. The discriminator's pair, load and gain stage would be noiseless in the jitter bench.
The jitter bench (benches/jitter.sp) adds a source in series with vth for the discriminator's
input-referred noise. It is sized from .noise at hit with the discriminator held at its trip point by a
loop that closes at DC only. The bench measures crossing times at hit and uses the same term in
jitter_calc_ps. On the extracted afe that term is 12.1 to 18.7 ps over the slope (doc/jitter.md).

Case 3: noise over slope leaves out how the discriminator decides
------------------------------------------------------------------

The jitter bench on the extracted afe gives a spread of 263 to 426 ps, where noise over the slope at
the threshold gives 83 to 102 ps. The bench itself follows noise over slope on a stand-in whose
comparator decides within 2 mV (doc/jitter.md). The disc's weak-inversion pair stays linear until its
input is about 2nUT past vth, and a 2 fC signal peaks only 100 to 125 mV past the threshold. The disc
therefore gathers the input's noise up to where csa_out has flattened, and at ss the spread matches a
slope of 4.4 mV/ns against 18.4 mV/ns at the threshold. Runs with one source held at zero show both the
CSA's noise and the disc's own enlarged. The sizing's jitter prediction and the budget's shares rest on
noise over slope, so both need the disc's decision in them before the row can be met.
