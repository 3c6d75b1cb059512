==========================
harrow-sense recorded runs
==========================

1 Scope
=======

These runs are too long for CI or answer a question that no row asks. Each
is a make target. Unless a section says otherwise, they simulate the
schematic with the estimated wire loads of ip/harrow_sense.spice, at the
netlists of the commit that last changes this page, and the extracted
figures of the rows are those of the CI run named in the README.

2 Nominal offset against the other contexts and the latch state
===============================================================

The bisection of the offset bench was run at tt on the nominal netlist
(``make offset-conditions``, no mismatch) with the seven other contexts in
each pattern and the output latch starting at Q = 0 and at Q = 1. The
results are given in the table below, in % of R_P.

.. list-table::
   :header-rows: 1

   * - Other contexts (BLP, BLN junction)
     - Q starts at 0
     - Q starts at 1
   * - mixed (parallel, antiparallel)
     - -0.29
     - -0.10
   * - swapped (antiparallel, parallel)
     - -0.29
     - -0.10
   * - all parallel
     - -0.29
     - -0.10
   * - all antiparallel
     - -0.29
     - -0.10

The unresolved band was 0.20% in every case. The pattern of the other
contexts does not move the offset, since their junction tops no longer
swing. The first state of the latch moves it by about 0.2% (0.6% with the
sizes before harrow-sense failures, Section 1.13). The offset bench therefore measures
every sample from both latch states and keeps the result farther from zero,
which the unit tests of harrow_sense/offset.py check with unequal values in
both orders. The first cut had a nominal offset of about +2.4% at tt, which
came from the C-node history and the latch loading of harrow-sense failures, Section 1.5
and 1.6.

3 What the feedback pair buys
=============================

``make no-feedback`` runs the offset and TMR 50% benches on a copy of the
project with PM4 and PM5 removed (recorded/no_feedback.patch), on the
schematic. The design as it is was measured by the first 40 samples of
``make offset-200`` (Section 7), which use the same seeds. Both measure
every sample from both first states of the latch. The results are compared
in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - With PM4/PM5
     - Without
   * - offset sigma, 40 samples at the slow corner
     - 6.73% of R_P
     - 6.75% of R_P
   * - TMR 50% reads with worst variations, five corners
     - 0 errors
     - 0 errors

In this read path the feedback pair buys no measurable margin. The early
end of the read recharges the A nodes as soon as one output falls, and the
C nodes start every read at VDD, so PM4 and PM5 act only during the short
regeneration. The pair is kept because the REDSA topology is the
specification's.

4 Read energy by block and phase
================================

``make energy-split`` runs benches/energy_split.sp at tt, with each leaf on
a supply of its own and redsa and ctx_select from their extracted layouts,
over the same 40 ns as the energy bench (select change and one read). The
split is given in the table below.

.. list-table::
   :header-rows: 1

   * - Block or phase
     - Energy (fJ)
   * - redsa
     - 340.4
   * - sen_timer
     - 119.8
   * - ctx_select
     - 22.7
   * - out_latch
     - 17.7
   * - total
     - 500.7
   * - select change and precharge, up to SEN
     - 47.0
   * - decision, SEN to Q 50%
     - 166.5
   * - end of read, Q 50% to SEN fall
     - 177.3
   * - recharge after SEN fall
     - 109.8

The same deck on the schematic, in the scratch runs of harrow-sense failures,
Section 1.2, gave about 170 fJ in the REDSA and 90 fJ in the timer, before the
sizes of harrow-sense failures, Sections 1.13 and 1.14. The difference is the wiring of
the drawn REDSA (harrow-sense failures, Section 1.12), which the timer also sees on
SEN and read, the wider latch, evaluation and inverter devices, and the
longer starving PMOS of the timer. This split uses a 5 ps step limit, the
energy bench of CI 20 ps. On the energy bench the two limits gave
500.0 and 499.5 fJ.

5 Crossings
===========

``make crossings`` runs the shortest benches of the read path at the
crossings that the locked corners leave out (recorded/crossings.toml, on
the schematic). Every block is in these benches: the REDSA and the select
in all four, the timer through the SEN width, the latch through Q. The
results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - SEN width over resolve time (at least 3)
     - TMR 50% errors
     - Read delay (ns)
     - Standby (uA)
   * - ss, -40 C, 1.32 V, passives wcs
     - 10.40
     - 0
     - 0.316
     - 0.0004
   * - ff, 125 C, 1.0 V, passives bcs
     - 12.15
     - 0
     - 0.377
     - 0.391
   * - tt transistors, passives wcs
     - 12.17
     - 0
     - 0.327
     - 0.003
   * - tt transistors, passives bcs
     - 12.23
     - 0
     - 0.327
     - 0.003

No block stopped working at a crossing. The standby run at ss, -40 C,
1.32 V ended with BLP floating at 0.53 V: with no context selected the bit
lines are held by nothing but leakage, so a first read after a long standby
can start from a charged bit line. The restore bench starts the lines at
0 V and does not cover that case.

6 TMR 50% with mismatch
=======================

``make tmr50-mismatch`` runs the TMR 50% bench with the worst junction
variations and 40 mismatch samples at the fast and sf corners, where the
junction bias leaves the least signal, on the schematic. Each corner has
164 reads (the nominal run and 40 samples, four reads each). At sf all
were correct. At fast, sample 4 read 1 four times against alternating
data, so 2 of the 164 reads were wrong, and the other 162 were correct.
Every read resolved. The smallest split of OUTP and OUTN when SEN fell was
the full supply (1.32 V at fast, 1.0 V at sf), wrong reads included,
because the read ends only once one output is low and the latch then holds
it at VSS. The cause of the wrong reads is in harrow-sense failures, Section 1.15, and
the case stands in signoff/pending. With the sizes before harrow-sense failures,
Section 1.13, the same run gave no wrong read at either corner.

7 Offset with 200 samples
=========================

``make offset-200`` runs the offset bench with 200 mismatch samples at the
slow corner (ss, -40 C, 1.0 V) on the schematic, each sample from both
first states of the latch, the worse kept. It took 71 minutes with five
runs in parallel, beside other runs. The results are set beside the row's
40 samples in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma (% of R_P)
     - Mean (% of R_P)
     - Range (% of R_P)
   * - make offset-200, schematic
     - 200
     - 6.36
     - -0.59
     - -21.4 to +21.3
   * - its first 40 samples
     - 40
     - 6.73
     - -1.31
     -
   * - CI row offset_sigma, extracted redsa and ctx_select
     - 40
     - see the README
     -
     -

Two of the 200 samples lie beyond three sigma. The unresolved band of
every sample was at most 0.20%.

8 Read delay against supply, junction current and restore waves
================================================================

Three runs feed the curves of the datasheet and are reported there.
``make delay-supply`` runs the delay bench on the extracted core at 1.0,
1.1, 1.2 and 1.32 V, -40 and 125 C, and the process of every corner (40
runs, all under 1 ns, the slowest at ss, -40 C, 1.0 V with the figure of
the CI row). ``make read-current`` gives the peak current of the parallel
junction at 1.32 V with the oxide 3% thin (97 to 117 uA for 0.41 to
0.50 ns above half of the peak, over every corner's process at both
temperature ends). ``make restore-waves`` writes the waveforms of one
restore at tt (0 errors, done at 351.2 ns).

9 Model bench under the read-slowing fault
==========================================

``make model-fault`` runs the model bench at tt on the design and on a copy
with the planted fault that draws the SL return NM6 at minimum width
(0.3 um over two fingers), and the delay bench of that copy at the slow
corner, all with the extracted core. The results are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - model.delay_ns at tt (ns)
     - 0.449
     - 0.477
   * - transistor read delay at tt, TMR 100% (ns)
     - 0.448
     - 0.477
   * - model.offset_pct at tt (% of R_P)
     - -1.46
     - +4.63
   * - model.delay_error_pct at tt
     - 0.13
     - 0.15
   * - read delay at ss, -40 C, 1.0 V (ns)
     - 0.982 (CI row)
     - 1.102, row read_delay missed

The model follows the slower read, and its nominal offset moves by about
6% of R_P. The cause of that move was not analysed further, since the
fault is a test case. The model
row itself is met in both cases, as it compares the model with the
transistors of the same netlist.
