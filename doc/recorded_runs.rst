==========================
harrow-sense recorded runs
==========================

1 Scope
=======

These runs are too long for CI or answer a question that no row asks. Each
is a make target. Unless a section says otherwise, they simulate the
schematic with the estimated wire loads of ip/harrow_sense.spice, at the
netlists of the commit that adds this page.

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
     - -0.49
     - +0.10
   * - swapped (antiparallel, parallel)
     - -0.29
     - +0.10
   * - all parallel
     - -0.49
     - +0.10
   * - all antiparallel
     - -0.49
     - +0.10

The unresolved band was 0.20% in every case. The pattern of the other
contexts moves the offset by at most 0.2%, about one bisection step, since
their junction tops no longer swing. The first state of the latch moves it
by about 0.6%. The offset bench therefore measures every sample from both
latch states and keeps the result farther from zero, which the unit tests
of harrow_sense/offset.py check with unequal values in both orders. The
first cut had a nominal offset of about +2.4% at tt, which came from the
C-node history and the latch loading of doc/failures.rst, 1.5 and 1.6.

3 What the feedback pair buys
=============================

``make no-feedback`` runs the offset and TMR 50% benches on a copy of the
project with PM4 and PM5 removed (recorded/no_feedback.patch). Both runs
measured each offset sample from Q = 0 only, as the offset bench did before
Section 2 was added. The results are compared in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - With PM4/PM5
     - Without
   * - offset sigma, 40 samples at the slow corner
     - 6.12% of R_P
     - 6.11% of R_P
   * - TMR 50% reads with worst variations, five corners
     - 0 errors
     - 0 errors

In this read path the feedback pair buys no measurable margin. The early
end of the read recharges the A nodes as soon as one output falls, and the
C nodes start every read at VDD, so PM4 and PM5 act only during the short
regeneration. The comparison run with PM4/PM5 used an earlier sizing of
the output latch and the SEN timer (the values differ from the final ones
by the PMOS of the latch inputs and 0.2 um of starving length), which does
not enter the offset of the REDSA. The pair is kept because the REDSA
topology is the specification's.
