=============================
harrow-sense design review
=============================

1 Result
========

The first plan and a later change of the read operation were each read by
reviewers who had only the specification and the description. The table of
Section 1 covers the plan, and the table of Section 2 the change.

The plan was read by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported the faults that they
could show. A second reading of the plan and the specification added the
last two cases of the table. Each case is listed below with its severity,
the fix taken into the architecture, and the test or run that covers it.
Every cover named below runs in CI or is a recorded run.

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
     - Row offset_sigma at the slow corner on the extracted core, and the
       split of the read energy by block and phase in harrow-sense recorded runs
       (``make energy-split``).
   * - R4
     - A 40-sample sigma lies within 0.81 to 1.18 times the true sigma,
       so a design budgeted at exactly 8% fails about half the time.
     - minor
     - Design target 6.8% (stretch 4.2%).
     - ``make offset-200``, the 200-sample offset run at the slow corner,
       recorded in harrow-sense recorded runs.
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
     - Fault foot_minimum_width.patch fails read_delay in CI (1.117 ns at
       slow); ``make model-fault`` shows model.delay_ns moving from 0.454
       to 0.484 ns.
   * - R8
     - At 1.32 V the junction sees 0.7 to 0.9 V and keeps only a quarter
       to a third of TMR0.
     - major
     - Bias restated per corner. Benches print the peak junction voltage
       after SEN rises and the value when the first inverter switches
       (``vj_peak``, ``vj_switch``).
     - tmr50 bench at every corner, and ``make tmr50-mismatch`` (40
       samples at the fast and sf corners) in harrow-sense recorded runs.
   * - R9
     - The model's offset had no block simulation at its corner.
     - minor
     - The model bench runs the bisection at tt as well.
     - model bench in CI (model.offset_pct at tt, extracted core).
   * - R10
     - A context counter that wraps keeps reading after done.
     - minor
     - After done, sel is zero, start is low and done holds until rst_n.
     - The restore bench prints the supply current after done
       (``idd_after_done_ua``). The logic bench checks that nothing
       moves for ten cycles after done (logic_bench, in CI).
   * - R11
     - An analog configuration without locked limits.
     - none
     - The analog configuration of the drawn core includes the locked
       harrow_sense_core.limits.toml (tt, slow and fast).
     - signoff/harrow_sense_core.toml, run whole in CI.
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


2 Review of the changed read operation
======================================

The change that ends the read early and keeps the bit lines, SL and the
junction tops at 0 V between reads (README, Section 1) was described and
read twice before it was built in full, by a different reviewer each time,
each with only the specification and the description. The first reading
was of a version with two series switches in each bit-line path. The second
was of the version with one switch gated by read. Their cases are listed
below with the fix and the cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - Two series switches per bit line add about 45% of R_P at ss,
       -40 C, 1.0 V, so every offset term referred to resistance grows by
       about 25%.
     - major
     - One read switch per side, gated by read.
     - Row offset_sigma on the extracted core.
   * - C2
     - When done rises, busy (opening the path) and hold (turning the
       A-node precharge on) are each one gate from done, so VDD could reach
       the junctions for the skew between them.
     - minor
     - hold is read delayed by two inverters, so the switch is always open
       before the precharge turns on.
     - Structure of redsa.spice; read energy at tt.
   * - C3
     - A read that never resolves leaves the previous bit in Q.
     - minor
     - None in the circuit. The benches alternate the data and count an
       output that is not beyond 10%/90% of VDD at SEN fall as an error
       (R6).
     - restore and tmr50 benches.
   * - C4
     - done could trip on the outputs' common mode near 0.5 V at ss,
       -40 C, 1.0 V, where VDD is below Vtn + abs(Vtp), and end a read that
       has not decided.
     - major (not shown by simulation)
     - None. A sharper done (two inverters after the NAND) was tried and
       raised the 20-sample offset at the slow corner from 6.6% to 8.2%,
       which fits this case: the slow rise of the plain NAND filters short
       dips. The plain NAND with weak pull-ups stays.
     - Row offset_sigma at the slow corner, whose bisection also prints the
       unresolved band, and ``make done-sweep``: 21 reads in 0.01% steps
       around the trip point at slow, each with exactly one rising edge of
       done (harrow-sense recorded runs, Section 12).
   * - C5
     - At SEN fall the C-node pull-down under the low output still
       conducts while PM2/PM3 precharge the outputs, a ratioed fight that
       could lock the amplifier at fs.
     - major
     - None. The two 0.3 um pull-down devices in series with the latch
       NMOS are about a third of PM2 at tt. At L = 0.5 um they would be
       weaker still, but then the low output of the extracted core stayed at
       10% of VDD at the fast corner (core_redsa_reads failed), so L stays
       at 0.13 um.
     - restore bench at every corner (a locked amplifier fails every later
       read), and ``make tmr50-mismatch`` at fs on the drawn core: 40
       mismatch samples and the nominal run, 164 reads, none wrong and
       every output back at 90% of VDD 5 ns after SEN fell (harrow-sense
       recorded runs, Section 13).
   * - C6
     - The read-switch resistance dilutes every other offset term at the
       slow corner.
     - major
     - Accepted at 2 um. The A-node release was moved later (hold
       inverters at L = 0.26 um), which took the 20-sample offset at the
       slow corner from 7.75% to about 6.6% in scratch runs. On the
       extracted core that release came 0.52 ns after read, and the hold
       inverters are now at L = 0.2 um and wider, for a release 0.35 ns
       after read (harrow-sense failures, Section 1.13). Moving the
       switch above the clamp was tried as a PMOS and failed at the slow
       corner, because the PMOS stops conducting once the A node falls to
       about abs(Vtp).
     - Row offset_sigma on the extracted core.
   * - C7
     - Energy, read delay and the SEN width against the resolve time have
       small margins for what extraction adds.
     - minor
     - On the drawn core read_delay and sen_resolve_margin were missed and
       were recovered by rerouting the read control, wider devices and a
       longer starving PMOS in the timer (harrow-sense failures, Sections 1.13 and 1.14).
       read_energy stays missed.
     - Rows read_energy, read_delay and sen_resolve_margin on the extracted
       core in CI.
   * - C8
     - With NM6 on VDD, SL is grounded permanently; a later write path
       needs it switched again.
     - note
     - None now.
     - None.


3 Review of the fast end of the read and the single-edge timer
==============================================================

The fast end of the read, the behaviour of a read still undecided when SEN
falls, the timer that starves only its timing edge (then described as
three stages), and the energy budget by block (README, Section 2) were
read before they were built by one reviewer who had only the
specification and that description. The
reviewer worked by reading and hand calculation. Its cases are listed
below with the fix taken and the cover. The single-edge timer and the
smaller sizes were then built on a compact drawing and not kept
(harrow-sense failures, Section 1.17), so the landed design keeps the
former timer and end of read.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - The description gave the transmission gate from SEN to read no
       control, so the read pull-down would fight SEN's driver through it
       from done's rise to SEN's fall, about 60 uA at tt for 0.15 um and
       0.25 pJ over a 10 ns START at ss, 125 C, 1.0 V.
     - blocker (description)
     - None in the circuit: done and busy already turn the gate off as
       done pulls read low. The description now says so.
     - Row standby_current, and the energy split by phase (harrow-sense
       recorded runs, Section 4).
   * - F2
     - With 0.3 um pull-ups against the same series pull-downs, done's
       trip point for a dip of both outputs would rise to about half of
       VDD, so done could end a slow read before it decides, which moves
       the offset.
     - major
     - None needed in the end. The faster end of the read was built in a
       first version with pull-ups and series pull-downs both doubled,
       which keeps the former trip point. It saved nothing (harrow-sense
       failures, Section 1.17), so done keeps its former weak NAND.
     - Row offset_sigma at the slow corner, extracted, and the sweep of
       0.01% steps across the trip point with done's edges counted (case
       C4, harrow-sense recorded runs, Section 12).
   * - F3
     - A slow rise of hold turns a threshold mismatch of the A-node
       precharge pair into a skew of the release, estimated at 2% of R_P
       for 150 ps.
     - minor
     - None. The release edges are those of the design whose offset the
       CI row measured. A sharper release was not tried.
     - Row offset_sigma at the slow corner, extracted.
   * - F4
     - A long NMOS in the squaring inverter makes its reset slow, so a
       START that rises again soon after a long one gets a short SEN.
     - minor
     - The single-edge timer was built with a squaring inverter whose
       PMOS, which resets it, is of minimum length. It was not kept, and
       the landed timer resets through short devices on every stage.
     - The restore bench runs back-to-back contexts at every corner.
   * - F5
     - Q can move up to 0.5 ns after SEN falls on a late read, which could
       race a capture edge that comes with START's fall.
     - minor (description)
     - None. The capture flop samples at the end of the cycle after
       START's, at least 10 ns after SEN falls. The description now says
       so.
     - restore bench at every corner; ``make sen-cut`` (Q moved 0.48 ns
       after SEN fell at slow, harrow-sense recorded runs, Section 10).

The reviewer found the standby state, the order of the recharge against
the opening of the bit-line path, the crowbar of the starved stages, the
first read after wake-up and the sum of the budget sound. It also noted
that the REDSA's 170 fJ holds only while read stays high for less than
about 0.5 ns at tt, because the two junctions draw about 27 fJ for every
100 ps. The energy split records that window.

4 Review of the drawn core and its read energy
==============================================

The landed design was reviewed at the clean-clone CI run of commit 24f52f3,
with copies of the CI decks carrying extra probes or edited capacitances.
Thirteen findings were reported. Each is listed below with what was done
and the row, test or recorded run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - Finding
     - Observation
     - Action
     - Cover
   * - 1
     - The drawn cells add 164 fJ over the schematic, mostly in redsa; the
       308 fJ schematic figure was stale, and the energy split loaded each
       bit line with 8 fF against 2 fF in the top level.
     - The split now loads the bit lines as ip/harrow_sense.spice does and
       reads both values. Stale figures were replaced.
     - ``make energy-split`` (harrow-sense recorded runs, Section 4); row
       read_energy.
   * - 2
     - Every REDSA net runs on a full-width Metal2 track, so wiring exceeds
       device capacitance on several nets.
     - ``make wiring`` prints the table. A compact drawing was made and not
       kept (harrow-sense failures, Section 1.17).
     - ``make wiring`` (harrow-sense recorded runs, Section 11);
       signoff/pending (compact_core_layout, core_wiring).
   * - 3
     - The timer's 120 fJ comes mostly from the SEN driver and the channel
       charge of its starving devices.
     - A timer that starves only its timing edge was built and took
       76.7 fJ on the schematic, and was not kept with the compact drawing.
     - harrow-sense failures, Section 1.17.
   * - 4
     - Sizes and a compact drawing alone reach about 320 to 350 fJ.
     - Confirmed: three attempts on the compact drawing reached 338 fJ at
       best and missed the read delay.
     - harrow-sense failures, Section 1.17; signoff/pending (read_energy).
   * - 5
     - The bit-line path stays open about 1.1 ns after the decision at ss.
     - A faster end of the read was built on the schematic and saved
       nothing, because both A nodes have fallen when the first output
       falls.
     - harrow-sense failures, Section 1.17.
   * - 6
     - Q carries no route, and small loads use up the 18 ps of delay margin.
     - Q now carries a stated 5 fF route to the capture flop in
       ip/harrow_sense.spice.
     - Row read_delay, worst of 20 points (README, Section 3).
   * - 7
     - redsa and ctx_select lean opposite ways through unmatched couplings.
     - Measured and listed. The compact drawing that was to remove it
       leaned more and was not kept.
     - ``make wiring`` and ``make offset-nominal`` (harrow-sense recorded
       runs, Section 11); signoff/pending (resolve_balance,
       nominal_offset).
   * - 8
     - SEN's fall does not end an undecided read, against the model, a
       row's reason and a netlist comment.
     - An undecided read is specified to have no value. The reason of
       sen_resolve_margin, the README, the redsa comment and the datasheet
       now say so, and the model already drives Q unknown.
     - ``make sen-cut`` at slow and fs (harrow-sense recorded runs,
       Section 10).
   * - 9
     - A plain PCSA in the same path costs 76 fJ less at a similar offset.
     - None; the REDSA stays. No PCSA was built in the project.
     - None.
   * - 10
     - The energy row saw only a read of a 0.
     - benches/energy.sp reads a 0 and a 1 and keeps the worse; Q carries
       its route.
     - Row read_energy.
   * - 11
     - The resolve bench does not check the way of a read.
     - benches/resolve.sp counts reads that go the other way or leave Q
       wrong (wrong_way) and prints the ratio of the two resolve times.
       The rows for both wait for a drawing that meets them.
     - resolve bench in CI; signoff/pending (resolve_balance).
   * - 12
     - The error estimate at the fast corner carried the slow corner's
       offsets.
     - ``make offset-fast`` measures 40 samples at the fast corner, and
       the datasheet's estimate for that corner takes them.
     - ``make offset-fast`` and ``make tmr50-mismatch`` (harrow-sense
       recorded runs, Section 13).
   * - 13
     - ``make read`` and ``make test`` failed on a fresh clone.
     - The Makefile creates build/venv and installs the Python packages on
       first use, and ``make read`` draws the core first.
     - .ci/run on a clean clone with an empty HOME runs ``make test``.

5 Review of the clamp-side precharge
====================================

The precharge of kp and kn was read before it was built by one reviewer
who had only the specification and its description. The result is given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Cover
   * - P1
     - Alone, the precharge slows reads to 1.009 ns, a narrower A-node
       precharge collapses the A nodes, and an undecided read briefly has
       both on.
     - SEN driver at 3 um, PM6 kept, README corrected.
     - Row read_delay; ``make sen-cut``.
