Design review cases
===================

Cases from the second review of the plan (issue 5) that held, each with the shortest run that showed
it and what the project did. The first review's findings (DR-1 to DR-12) are in docs/review.md.

Case 1: two DC loops on one inverter leave its current undefined
----------------------------------------------------------------

The plan biased each gate of the AC-coupled inverter core with its own Krummenacher network. Both
networks integrate onto a gate, so each drives the output to its own reference plus its own offset;
nothing fixes the current through the core. The case held.

Shown by ``cd docs/cases && ngspice -b two_networks.sp`` (sky130A tt, 27 C): the plan's two-network
core with references offset by 0 and by +-3 mV.

=====================  ==========================  ===================
offsets (A, B)         output (V)                  MN1 drain current
=====================  ==========================  ===================
0, 0                   0.551                       1.57 uA
+3 mV, -3 mV           0.551                       2.0 nA (starved)
-3 mV, +3 mV           0.551                       47 uA (flooded)
=====================  ==========================  ===================

What the csa does instead: one Krummenacher network, on the NMOS gate (the input), sets the output
level and discharges Cf; the PMOS gate is biased from the reference diode MPREF through the
pseudo-resistor MPR (about 100 MOhm, set by MPD at the current Ib of MND), so MP1 mirrors MPREF and
fixes the core current. The project's own row ``csa_core_mismatch`` in signoff/afe.toml holds the
CSA's supply power between 9 and 30 uW in each of 40 mismatch samples at tt, on the extracted
netlist; docs/csa.md gives the spread of the run that made it.

Case 2: the jitter figure leaves out the discriminator's own noise
------------------------------------------------------------------

An ngspice transient carries no device noise, so trnoise sources sized from the CSA's .noise stand
for the CSA alone; the discriminator's pair, load and gain stage would be noiseless in the jitter
bench. The case holds for the plan by reasoning; nothing is built yet to simulate it (no
discriminator, no jitter bench). The rule for the bench when it is built: add a trnoise source for
the discriminator's input-referred noise, sized from a .noise run of the discriminator biased at its
trip point, measure crossing times at the discriminator's output, and use the same term in
jitter_calc_ps. It stands on signoff/pending as ``whittle:jitter:disc_noise`` and in the reason of
``afe:spec:jitter``.
