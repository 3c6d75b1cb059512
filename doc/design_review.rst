=============================
harrow-sense design review
=============================

1 Result
========

The plan was read by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported the faults that they
could show. A second reading of the plan and the specification added the
last two cases of the table. Each case is listed below with its severity,
the fix taken into the architecture, and the test or run that covers it.
Where the cover arrives with a later part, the entry says so and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A clamp gated by SEN leaves the bit lines at 0 V through precharge,
       so at SEN rise both A nodes share charge with their bit lines and
       fall below both inverter thresholds together.
     - blocker
     - Clamp gates at VDD. Bit lines, the selected junction tops and SL
       precharge to about VDD - Vt while SEN is low.
     - The delay and restore benches print the bit-line voltage at SEN 50%
       (``blp_at_sen``, ``bln_at_sen``) and the lowest A-node voltage in
       the first 50 ps (``amin_50ps``).
   * - R2
     - The first read after wake-up starts from discharged bit lines and SL.
     - major
     - The sequencer waits two cycles with SEN low before the first
       select.
     - The restore bench reads context 0 straight after wake-up at every
       corner, slow included.
   * - R3
     - Series-device offset against energy and area: 0.75 um gates take
       the whole offset limit, 6 to 10 um gates break the energy limit.
     - blocker
     - 2 um TG NMOS and one large matched clamp pair (4 um by 0.5 um).
     - Offset bench at the slow corner. The split run, recorded in
       doc/failures.rst, gave 4.1% of R_P from the series devices alone and
       7.7% from the first-cut core alone, which led to the resized core.
       The per-net energy breakdown comes with the datasheet (pending).
   * - R4
     - A 40-sample sigma lies within 0.81 to 1.18 times the true sigma,
       so a design budgeted at exactly 8% fails about half the time.
     - minor
     - Design target 6.8% (stretch 4.2%).
     - 200-sample offset run at the slow corner, a make target not run
       yet (pending).
   * - R5
     - Near the trip point the REDSA does not resolve within t_SEN, and a
       bisection that must keep a half cannot finish.
     - major
     - Two bisections find the resolved-0 and resolved-1 edges. The offset
       is their midpoint and the unresolved width is printed. In the delay bench
       t_SEN is 1.7 to 5.5 ns, and at least 4.5 times the read delay at
       TMR 100%, at each corner and end of supply and temperature.
     - Unit tests of the bisection on comparators with a known trip point
       and unresolved band, in both orders, and on garbled or missing
       simulator output.
   * - R6
     - A read that never resolves returns the previous bit, which passes
       when the bit equals the previous one.
     - minor
     - Each read is the opposite of the one before, the latch starts
       opposite to the first bit, and an unresolved read is an error.
     - restore and tmr50 benches.
   * - R7
     - A shortened SEN cannot fail the model row.
     - major
     - The model fault slows the read instead.
     - Comes with the real-number model (pending).
   * - R8
     - At 1.32 V the junction sees 0.7 to 0.9 V and keeps only a quarter
       to a third of TMR0.
     - major
     - Bias restated per corner. Benches print the peak junction voltage
       after SEN rises and the value when the first inverter switches
       (``vj_peak``, ``vj_switch``).
     - tmr50 bench at every corner. The 40-sample TMR 50% run at the fast
       and sf corners is a make target not run yet (pending).
   * - R9
     - The model's offset had no block simulation at its corner.
     - minor
     - The model bench runs the bisection at tt as well.
     - Comes with the real-number model (pending).
   * - R10
     - A context counter that wraps keeps reading after done.
     - minor
     - After done, sel is zero, start is low and done holds until rst_n.
     - The restore bench prints the supply current after done
       (``idd_after_done_ua``). The logic bench comes with the model
       (pending).
   * - R11
     - An analog configuration without locked limits.
     - none
     - The analog configuration of a drawn block uses the locked tt, slow
       and fast corners.
     - Comes with the drawn core (pending).
   * - S1
     - With pattern 0x55 alone, two swapped select lines or one open
       transmission gate pass, because four contexts share each value.
     - major
     - The restore bench holds two read paths, storing 0x55 and 0xAA, so
       every context reads both values at every corner. A second bench
       restores 0x33 and 0x0F at typical, which gives each context a code
       of its own.
     - Rows restore_typical and restore_corners (0x55 and 0xAA), and the
       project's own row restore_codes (0x33 and 0x0F, typical).
   * - S2
     - With the plain temperature law, TMR 100% and 50% at 25 C become
       111% and 55% at -40 C, so the cold corners are judged with about a
       tenth more signal than specified.
     - major
     - The junction model clips TMR0 at the stated value on the cold side
       (``cold_clip = 1``, the default). Hot corners keep the falling law.
     - Known-answer tests of the junction model at both temperature ends,
       with and without the clip.
