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
     - +0.10
   * - swapped (antiparallel, parallel)
     - -0.29
     - +0.10
   * - all parallel
     - -0.29
     - +0.10
   * - all antiparallel
     - -0.29
     - +0.10

The unresolved band was 0.20% in every case. The pattern of the other
contexts does not move the offset, since their junction tops no longer
swing. The first state of the latch moves it by about 0.4% (0.2% before
the clamp-side precharge, 0.6% with the sizes before harrow-sense
failures, Section 1.13). The offset bench therefore measures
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
     - 6.56% of R_P
     - 6.61% of R_P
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
over the same windows as the energy bench: the change of select and a read
of a 0, then a read of a 1. Each bit line carries the 2 fF of
ip/harrow_sense.spice and Q the 5 fF route. The read of a 1 costs more,
513.1 fJ against 509.8 fJ, and its split is given in the table below, at
the netlists of commit 69c0992.

.. list-table::
   :header-rows: 1

   * - Block or phase
     - Energy (fJ)
   * - redsa
     - 337.2
   * - sen_timer
     - 126.2
   * - ctx_select
     - 22.8
   * - out_latch, with the rise of Q
     - 26.9
   * - total
     - 513.1
   * - select change and precharge, up to SEN
     - 48.0
   * - decision, SEN to Q 50%
     - 169.5
   * - end of read, Q 50% to SEN fall
     - 184.3
   * - recharge after SEN fall
     - 111.3

The same deck on the schematic, in the scratch runs of harrow-sense
failures, Section 1.17, gave 341.8 fJ at the sizes before the clamp-side
precharge and the 3 um SEN driver. The difference is
the wiring of the drawn REDSA (harrow-sense failures, Section 1.12), which
the timer also sees on SEN and read. This split uses a 5 ps step limit,
the energy bench of CI 20 ps.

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
     - 10.74
     - 0
     - 0.323
     - 0.0004
   * - ff, 125 C, 1.0 V, passives bcs
     - 12.48
     - 0
     - 0.382
     - 0.401
   * - tt transistors, passives wcs
     - 12.52
     - 0
     - 0.333
     - 0.003
   * - tt transistors, passives bcs
     - 12.52
     - 0
     - 0.332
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
junction bias leaves the least signal, and at fs, where the C-node
pull-down meets the output precharge at SEN's fall, on the drawn core.
Each corner has 164 reads (the nominal run and 40 samples, four reads
each). The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong reads
     - Unresolved reads
     - Outputs not back at 90% of VDD 5 ns after SEN fell
   * - fast
     - 1 (sample 12, reading its first 0 as a 1)
     - 0
     - 0
   * - sf
     - 0
     - 0
     - 0
   * - fs
     - 0
     - 0
     - 0

Every read resolved. The wrong read goes the way of the drawn core's lean
at the fast corner (Section 11). Before the clamp-side precharge, whose two
devices renumber the extracted netlist and so draw every sample afresh,
the same target gave 2 wrong reads at fast (samples 10 and 12) and none at
sf and fs. An earlier run of the same target on
the schematic, with the estimated wire loads, gave 2 wrong reads at fast
(sample 4) and none at sf; its cause is discussed in harrow-sense failures,
Section 1.15. The case stands in signoff/pending.

7 Offset with 200 samples
=========================

``make offset-200`` runs the offset bench with 200 mismatch samples at the
slow corner (ss, -40 C, 1.0 V) on the schematic, each sample from both
first states of the latch, the worse kept. It took 24 minutes with eight
runs in parallel. The results are set beside the row's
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
     - 6.83
     - +0.57
     - -17.3 to +20.8
   * - its first 40 samples
     - 40
     - 6.56
     - +0.70
     -
   * - CI row offset_sigma, extracted redsa and ctx_select
     - 40
     - see the README
     -
     -

No sample lies beyond three sigma. The unresolved band of every sample
was at most 0.20%. Before the clamp-side precharge the same target gave
6.36% with a mean of -0.59%. Its two devices renumber the netlist, so
the samples are new draws.

8 Read delay against supply, junction current and restore waves
================================================================

Three runs feed the curves of the datasheet and are reported there.
``make delay-supply`` runs the delay bench on the extracted core at 1.0,
1.1, 1.2 and 1.32 V, -40 and 125 C, and the process of every corner (40
runs, all under 1 ns, the slowest at ss, -40 C, 1.0 V with the figure of
the CI row). ``make read-current`` gives the peak current of the parallel
junction at 1.32 V with the oxide 3% thin (98 to 118 uA for 0.41 to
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
     - 0.454
     - 0.484
   * - transistor read delay at tt, TMR 100% (ns)
     - 0.454
     - 0.484
   * - model.offset_pct at tt (% of R_P)
     - -1.27
     - +4.82
   * - model.delay_error_pct at tt
     - 0.08
     - 0.18
   * - read delay at ss, -40 C, 1.0 V (ns)
     - 0.989 (CI row)
     - 1.117, row read_delay missed

The model follows the slower read, and its nominal offset moves by about
6% of R_P. The cause of that move was not analysed further, since the
fault is a test case. The model
row itself is met in both cases, as it compares the model with the
transistors of the same netlist.

10 Read with SEN cut short
==========================

``make sen-cut`` reads context 0 with a 1% junction difference and a START
of 1.25 ns, so that SEN ends before the read resolves, at slow and fs, both
at -40 C and 1.0 V, on the drawn core. A full read of context 1, a stored
0, follows 30 ns later. The results are given in the table below (times
after SEN's fall).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C, 1.0 V
     - fs, -40 C, 1.0 V
   * - SEN width (ns)
     - 1.34
     - 1.34
   * - OUTP and OUTN when SEN falls (V)
     - 0.40 and 0.55
     - 0.01 and 0.89
   * - last change of Q (ns)
     - 0.47
     - 0.21 before the fall
   * - final Q
     - 1
     - 1
   * - both outputs back at 90% of VDD (ns)
     - 1.59
     - 1.50
   * - next read, a stored 0
     - resolved, Q cleared
     - resolved, Q cleared

At slow the read was undecided when SEN fell. The output precharge did not
end it: the outputs parted, Q was set 0.47 ns after the fall, and the
outputs were back at 90% of VDD 1.6 ns after it. At fs the read had
resolved before the fall, and the low output took 1.5 ns to return. At
both corners the next read resolved and cleared Q, so the clamp-side
precharge, which feeds the bit lines until read follows SEN down, leaves
nothing behind for it. Both behaviours agree with the
specified one (README, Section 2): an undecided read has no defined value,
every bench counts it as an error, the model drives Q unknown, and the
capture flop samples Q at least 10 ns after SEN falls.

11 Balance of the drawn core
============================

``make wiring`` reads the extracted redsa and ctx_select of the drawn core
and gives each net's wiring against its device capacitance, and the
coupling of each side of a pair to every switching net and to the other
side's nets. The totals are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Wiring
     - Nets over their device capacitance
     - Pair couplings outside 10% or 20 aF
   * - redsa
     - 85.2 fF
     - 3 (cp, cn, nd)
     - 14
   * - ctx_select
     - 90.7 fF
     - 2 (BLP, BLN)
     - 16

The largest differences are OUTP-done 1.07 fF against OUTN-done
0.67 fF, OUTP-bp 0.53 fF against OUTN-bn 0.36 fF, cn-read 0.39 fF against
cp-read 0.12 fF, and in ctx_select BLP-gate 0.45 fF against BLN-gate
0.08 fF for every context, with BLN-MP 0.53 fF against BLP-MN 0.01 fF.

``make offset-nominal`` runs the offset bisection without mismatch at the
five corners on the drawn core. The offsets are -1.27% of R_P at tt,
-0.29% at slow, -1.70% at fast, -0.37% at sf and -0.68% at fs, against a
target of 0.5% at each. The bisection on the schematic with its estimated
wire loads gives -0.29% at tt (Section 2). In the
resolve bench of the CI run named in the README, the 1% read meant to give
a 0 resolves as a 1 at all ten points at 1.32 V. These targets stand in
signoff/pending (core_wiring, resolve_balance, nominal_offset).

12 done across the trip point
=============================

``make done-sweep`` finds the nominal trip point at the slow corner on the
drawn core by the offset bisection (-0.29% of R_P), then reads with the
junction difference in 21 steps of 0.01% of R_P around it and counts the
rising edges of done in each read. done rose exactly once in every read,
and every read resolved. The result flipped between -0.27% and -0.26%,
within the bisection's unresolved band. The case of a done that fires
twice or on a dip of both outputs near the trip point (case C4 of the
design review) was not seen.

13 Offset at the fast corner and the error estimate there
==========================================================

``make offset-fast`` runs the offset bisection with 40 mismatch samples at
the fast corner (ff, 125 C, 1.32 V) on the drawn core. The sigma is 11.4%
of R_P (worse of the two latch states) with a mean of -0.92%, against
7.83% at the slow corner in the CI run. With these offsets and the
junction bias of the delay bench at that corner (0.448 V), the decision
law of the datasheet's estimate (Section 8 of the datasheet) gives the
mean error rates in the table below. The transistor count of Section 6 is
set beside them.

.. list-table::
   :header-rows: 1

   * - TMR
     - Stored 0
     - Stored 1
     - Mean
     - Transistors (make tmr50-mismatch, fast)
   * - 50%
     - 0.060
     - 0.018
     - 0.039
     - 1 of 164 (0.006)
   * - 100%
     - 0.0043
     - 0.00003
     - 0.0022
     - not run

The estimate expects about 6 wrong reads in 164 at TMR 50%, and the
transistors gave 1, a read of a 0, as the estimate's larger rate for a
stored 0 says. The datasheet's generated tables take these offsets for
the fast corner.
