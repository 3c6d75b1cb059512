=========================
harrow-sense failures
=========================

1 Design failures
=================

Each failure met while the first cut was built is listed with its cause
and fix. Figures are from the schematic.

1.1 SEN pulse shorter with longer starving devices
--------------------------------------------------

The first timer had its long starving devices between the rails and the
inverter switches. Lengthening them from 8 um to 12 um shortened SEN from
1.3 ns to 0.3 ns at the fast corner, below the read delay there
(``signoff sim signoff/harrow_sense.toml delay --corner fast``). The
channel charge of a long device on the rail side is a reservoir that the
switch dumps onto the output at once, so the starving current set little of
the edge. The width also changed by a factor of four between 1.0 V and
1.32 V. The starving devices now sit on the output side of the switches,
1.3 um long. The channel then acts as a distributed RC, and the width spans
2.2 to 3.9 ns over the corners with a ratio to the read delay of at least
4.6 (scratch runs of the timer inside the read path at tt, ss at -40 C and
1.0 V, ss at -40 C and 1.32 V, ff at 125 C and 1.32 V and 1.0 V, and fs,
with plain resistors for the junctions). In the CI run of the delay bench,
with the junction model, the width spans 1.7 to 5.5 ns over the five
corners and both ends of supply and temperature, at least 4.5 times the
read delay in each.

1.2 Energy per read over the limit
----------------------------------

The energy bench at tt gave 431 fJ against the specification's 300 fJ
(``signoff sim signoff/harrow_sense.toml energy --corner tt``). A run with
each leaf on its own supply split it as 274 fJ in the REDSA (bit lines, SL,
unselected junction tops and A nodes, all discharged over the whole SEN
pulse), 120 fJ in the timer, 23 fJ in the select and 14 fJ in the latch.
The row stays in the pending list. Attempts so far are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Energy at tt
   * - 1
     - foot 8 um to 4 um; then A-node precharge 1 um to 0.5 um; then
       inverters 1 um and 0.3 um
     - 417, 453 and 441 fJ (no net gain; not kept)
   * - 2
     - timer starving devices at minimum width and smaller switches, after
       the change of 1.1, which had raised the figure to 493 fJ
     - 457 fJ (kept)
   * - (after 1.3 and 1.4)
     - select gate nets renamed (1.3), then 2 um evaluation and latch NMOS
       for offset (1.4)
     - 454 fJ, then 474 fJ

The remaining energy was dominated by the full discharge of both bit lines,
SL and the fourteen unselected junction tops during the pulse. The later
attempts below were made with the energy bench split by block (each leaf on
its own supply) and by phase, at tt on the schematic, in scratch decks
built from the same netlists.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Energy at tt
   * - 3
     - sizes only: smaller timer devices and SEN driver (2 um / 1 um), foot
       8 um to 4 um, TG PMOS 1 um to 0.5 um
     - 387 fJ, and the read delay at ss, -40 C, 1.0 V rose to 1.14 ns
       because the smaller foot and driver slowed the SEN edge (not kept)
   * - 4
     - read switches between the clamps and the bit lines (gate SEN), the
       A-node precharge released two inverters after SEN, SL held at VSS by
       NM6 with its gate on VDD, timer devices and TG PMOS as in attempt 3
     - 281 to 305 fJ; the bit lines, SL and the junction tops no longer
       swing to the clamp level, which removed about 120 fJ. The C-node
       precharge added later for 1.5 raised it to 328 fJ
   * - 5
     - read ended on done (NAND of the outputs): the bit-line path opens and
       the A nodes recharge as soon as one output is low; timer with three
       stages of 2.9 um starving devices instead of five of 1.3 um, for the
       resolve-time row
     - 272 fJ with a second, series stop switch; 292 fJ with one switch
       gated through a transmission gate (kept, see 1.7); 288 fJ with the
       output latch of 1.6 (kept). The energy bench in CI gives the figure
       of the README.

On the drawn core the energy bench gave 506 fJ, and 500 fJ after the
changes of 1.13 and 1.14, which cut the wiring of read and done but widened
the latch, evaluation and inverter devices. The SEN timer remains the
largest single item at about 90 fJ against its 40 fJ share, because the
starving channels that set the pulse width carry about 12 fF a stage.
Shorter starving devices shorten the pulse below three times the resolve
time at ss, -40 C and 1.0 V.

1.3 Select inverters tied back onto their own inputs
----------------------------------------------------

The first ctx_select named the buffered gate nets ``sel0`` to ``sel7``.
ngspice does not tell case apart, so they were the input ports ``SEL0`` to
``SEL7``: each local inverter pair formed a latch on its own input pin and
fought the bench's kit buffer at every select edge, and the transmission
gates were driven from the bench supply instead of the IP's own. The
restore bench, whose read paths load every select line, showed the fight at
each edge. The gate nets are now ``gate0`` to ``gate7`` and ``gateb0`` to
``gateb7``. After the fix the energy bench gave 454 fJ at tt and the standby
bench 0.41 uA at the fast corner.

1.4 Offset sigma over the limit at the slow corner
--------------------------------------------------

The full run of the first cut gave 9.59% of R_P over 40 samples at the
slow corner against the specification's 8%
(``signoff run signoff/harrow_sense.toml``, schematic). Two runs of the
offset bench at the slow corner with mismatch switched off (``mm_ok=0``)
on part of the devices split it as 4.1% from the series devices (clamps
and transmission gates) alone and 7.7% from the core alone, against
budgets of 4.4% and 5.2%. Core variants with 40 samples each gave the
figures below, all at the slow corner on the schematic.

.. list-table::
   :header-rows: 1

   * - Core variant
     - Mismatch on
     - Sigma
   * - inverters at four times the area (L = 0.26 um)
     - core
     - 7.05%
   * - the same, with latch, evaluation and feedback devices doubled
     - core
     - 9.07%
   * - inverters at four times the area, latch and evaluation NMOS 2 um
     - core
     - 6.45%
   * - inverters at four times the area, PM4 and PM5 at L = 0.26 um
     - core
     - 8.08%
   * - inverters at four times the area, latch and evaluation NMOS 2 um
     - all
     - 7.56% (521 fJ a read)
   * - first-cut inverters, latch and evaluation NMOS 2 um
     - all
     - 6.63% (474 fJ a read, kept)

The kept variant meets the limit but not the 6.8% design target with
much margin, and each 40-sample figure carries about 11% of statistical
spread. Weaker or stronger feedback devices both made the offset worse,
which was not investigated further.

1.5 Each read leant towards the opposite of the one before
-----------------------------------------------------------

Reads of one context held at 2% of R_P apart (both junctions parallel, one
scaled) returned 1, 0, 1, 0 instead of the same bit four times, and with the
read switches of attempt 4 even a 5% difference alternated (scratch deck of
four reads of context 0, tt, schematic). The C nodes were left floating
during precharge. PM4 and PM5, whose sources are the A nodes at VDD, latched
the last read's state onto them: 1.115 V on the side that had gone low and
0.913 V on the other. The lower C node made its latch NMOS stronger at the
next read. The restore, TMR 50% and offset benches could not see it, because
their data alternate or each probe starts from a fresh operating point. PMOS
PM10 and PM11 now precharge both C nodes to VDD while SEN is low, and the
same four reads give the same bit from a 1% difference.

1.6 Each read leant towards the last result
-------------------------------------------

With the C nodes fixed, the reads depended on the latch's state: at +2%
the first read gave 0 with Q starting at 0 and 1 with Q starting at 1
(scratch deck, tt, schematic). The NAND latch put OUTP and OUTN on the gates
of NAND stacks whose lower device was on or off with the stored value, about
2 fF of difference. Each REDSA output now drives one inverter and one PMOS
gate, whatever the latch holds. The first replacement, a NOR latch behind
the inverters, made Q rise through two gates and a series PMOS pair, and the
read delay at ss, -40 C, 1.0 V rose to 1.05 ns. The latch now pulls Q up
directly from OUTP through a PMOS, pulls it down from the inverted OUTN, and
keeps it with a weak cross-coupled pair (0.82 ns in the CI delay bench at
that corner).

1.7 The early end of the read left the low output at 15% of VDD
---------------------------------------------------------------

Once done recharged the A nodes, the evaluation devices turned off and the
low output stopped at about 0.15 V at tt and 0.22 V at ff, so every read
failed the 10%/90% resolution check of the TMR 50% bench (4 errors at tt,
fast and sf, ``signoff sim signoff/harrow_sense.toml tmr50``). A first fix
pulled both C nodes to VSS on done. With both C nodes low, PM4 and PM5
connected the recharging A nodes to them, and VDD reached VSS through PM6,
PM4 and the pull-down for the rest of SEN: 669 fJ a read. Only the C node
under the low output is now pulled down, through one NMOS gated by the other
output and one gated by done, and the latch holds the low output at VSS
statically.

The first version of the early end had two switches in series in each bit
line path (one on SEN for a fast start, one on busy to stop), and the order
in which busy opened the path and hold turned the precharge back on was not
fixed. The review of the change showed that the second switch adds about
45% of R_P in series at ss, -40 C, 1.0 V, and that a skew between busy and
hold could drive VDD into the junctions. One switch per side is now gated
by read, a copy of SEN through a transmission gate that done opens and
pulls low, and hold is read delayed by two inverters.

1.8 SEN shorter than three resolve times at the slow corner
-----------------------------------------------------------

The first resolve bench gave a ratio of 2.1 between the SEN width and the
resolve time from a 1% junction difference at ss, -40 C, 1.0 V (SEN
3.2 ns, resolve 1.5 ns), and 3.15 at fs, -40 C, 1.0 V. The starved chain is
slowest when hot and the REDSA when cold. Three stages with 2.9 um starving
devices replace the five of 1.3 um; a single stage of 6 um and stages with
one starving device each gave shorter pulses for more charge and were not
kept.

1.9 Offset sigma over the limit after the change of the read operation
-----------------------------------------------------------------------

The changed read path gave 8.15% of R_P over 40 samples at the slow corner
(``signoff sim signoff/harrow_sense.toml offset``, schematic), with a mean
of -2.3%. In 20-sample scratch runs at the same corner and seeds, against
7.75% for the same samples:

.. list-table::
   :header-rows: 1

   * - Variant
     - Sigma, 20 samples
   * - inverter NMOS 0.5 um to 1 um
     - 7.47%
   * - hold inverters at L = 0.26 um (A nodes released later)
     - 6.62% (kept, about 15 fJ more a read at tt)
   * - the same, with inverter NMOS 1 um
     - 6.41%
   * - hold inverters at L = 0.5 um
     - not measured: two samples did not simulate, and the read delay at
       ss, -40 C, 1.0 V rose to 1.06 ns
   * - L = 0.26 um, done sharpened by two inverters, read switches 1.5 um
     - 8.15% over 18 samples, two did not simulate (see C4 of the design
       review)

1.10 Offset probes that did not simulate
----------------------------------------

Three of the scratch samples above stopped before the transient, with gmin
and source stepping failing on the operating point. Between reads the bit
lines and several latch nets float, and at ss, -40 C the operating point
did not always converge. The probe deck now starts the transient from the
initial conditions (uic), with 30 ns before SEN for the circuit to settle,
and the failing sample reads normally.

1.11 Low output above 10% of VDD on the extracted core at the fast corner
------------------------------------------------------------------------

With the C-node pull-downs at L = 0.5 um (against the fight at SEN fall,
case C5 of the design review) and the hold inverters at L = 0.26 um, the
REDSA alone on its extracted layout left the low output at 0.136 V against
the 0.132 V limit at the fast corner (row core_redsa_reads, ``signoff run
signoff/harrow_sense_core.toml``). After hold falls both C nodes start from
0 V, and while cp rises through PM5 the weak pull-down held cn too slowly.
Either change alone passed. The pull-downs are back at L = 0.13 um.

1.12 Extracted core far slower and costlier than its schematic
--------------------------------------------------------------

With redsa and ctx_select simulated from their extracted layouts, the read
delay at ss, -40 C, 1.0 V rose from 0.88 ns to 1.31 ns, the read energy at
tt from 308 fJ to 506 fJ, and the ratio of SEN width to resolve time at
that corner fell from 3.3 to 2.4 (``signoff sim signoff/harrow_sense.toml
energy delay resolve tmr50 standby``). The energy split of
``make energy-split`` puts 356 fJ in the extracted redsa against about
170 fJ on its schematic. The drawing routes every REDSA net on Metal2
tracks that span the cell (21.1 um by 17.0 um, 359 um2), with VDD shields
beside them and the read control in rows of its own above the core, so the
latch outputs carry about 13 fF of wiring each, the C nodes 10 fF, the
inverter outputs 7.7 fF and the A nodes 4.8 fF, several times their device
capacitance. The schematic met all three rows with their wire loads
estimated at the level above, which left the cell's own wiring out. The
read delay was recovered as described in 1.13 and the resolve margin in
1.14. A compact drawing with short local wiring is not made, and the read
energy stays in signoff/pending.

1.13 Extracted read delay over the limit
----------------------------------------

The read delay of 1.31 ns at ss, -40 C, 1.0 V on the extracted core (1.12)
was split by stage in a copy of the delay deck with extra measurements:
read rose 0.11 ns after SEN, hold 0.52 ns after read, the faster inverter
output 0.18 ns after hold, the losing output 0.22 ns later and Q 0.17 ns
after that. Removing the extracted capacitance of single nets from the
copy showed where the wiring cost most: read and done together 0.24 ns,
hold and readb 0.17 ns, and 0.08 to 0.11 ns for each pair of the latch
outputs, C nodes, B nodes and A nodes. read ran beside done on neighbouring
Metal2 tracks and Metal3 trunks, 7.2 fF between them, and lifted the low
done node to about a third of VDD as it rose, which turned on the read
pull-down and slowed the transmission gate. The attempts are listed in the
table below, each with the delay of that copy of the deck on the
extracted redsa.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Read delay at ss, -40 C, 1.0 V
   * - 1
     - read and done share the Metal2 track next to the NMOS row in
       separate pieces, done comes down at the row ends beside its gates
       and read beside the axis, and a track of other nets lies between
       them in the read control channel
     - 1.21 ns (done 19 to 9 fF, read 12 to 9 fF)
   * - 2
     - transmission gate from SEN to read 2 um, hold inverters at
       L = 0.2 um with the read-side NMOS at 0.3 um and the hold PMOS at
       0.6 um; the offset sigma at the slow corner rose from 6.61% to
       6.96% over 40 samples
     - 1.06 ns
   * - 3
     - latch and evaluation NMOS 3 um, inverter PMOS 4 um, both devices of
       the output latch's input inverters doubled
     - 0.976 ns, 0.981 ns worst of all corners and ends in the full run
       of ``signoff run signoff/harrow_sense.toml``, with an offset sigma
       of 6.78% at the slow corner

Three variants were not kept. Widening only the PMOS of the output latch's
input inverters gained 33 ps but raised their threshold towards the dip of
the losing output from a 1% input. The 2 um transmission gate drawn as two
fingers shorted busy to SEN in the layout script's control row, so it is
one finger and the control rows are 2 um taller. A 0.6 um Metal2 pitch
between the core rows cut the latch outputs by only 1.2 fF, made OUTP and
OUTN differ by 0.5 fF and added 44 um2. An earlier release of hold
(L = 0.13 um) no longer shortened the read once hold came 0.35 ns after
read. The cell is now 24.2 um by 18.6 um.

1.14 SEN shorter than three resolve times on the extracted core
---------------------------------------------------------------

With the sizes of 1.13 the ratio of SEN width to resolve time from a 1%
junction difference fell to 2.37 at ss, -40 C, 1.0 V (SEN 5.85 ns, the
slower of the two reads 2.44 ns), against 3.78 on the schematic at the
same corner. Both reads lean the same way there: 1.99 ns with the
difference on one side and 2.44 ns on the other. Removing the wiring of
single net pairs in a copy of the resolve deck changed the lean as much as
the speed, and with all signal-net wiring removed the slower read took
3.3 ns, so a smaller wiring load alone does not fix it. The starving
devices of the timer are fastest when cold, where the REDSA is slowest.
The starving PMOS of the second stage, which sets most of the pulse, is
now 4.5 um long instead of 2.9 um, which lengthens SEN at that corner to
about 8.6 ns for one device's channel charge. The ratio there is now 3.48.

1.15 Wrong reads at TMR 50% with mismatch at the fast corner
------------------------------------------------------------

``make tmr50-mismatch`` with the sizes of 1.13 gave 2 wrong reads in 164 at
the fast corner: mismatch sample 4 read 1 four times against alternating
data, each read resolved to full swing. The sf corner and the nominal runs
gave none. Copies of that sample's deck with single blocks set back to
their former sizes showed the cause in the hold inverters: with their
former sizes (L = 0.26 um, 0.15 and 0.3 um wide) the sample read
correctly, at L = 0.26 um with the doubled widths it read once wrong, and
the wider latch, evaluation and inverter devices made no difference. The
earlier release of the A nodes leaves the bit lines less settled, which
moves the offset of that sample past the TMR 50% signal at ff, 125 C,
1.32 V. The former sizes take the extracted read delay at ss, -40 C,
1.0 V to 1.13 ns and the doubled widths at L = 0.26 um to 0.993 ns, in
copies of the delay deck. No fix is made. The case stays listed in
signoff/pending and in harrow-sense recorded runs, Section 6.


1.16 Bench figures printed under the bench's name
-------------------------------------------------

The first versions of the logic and flow command benches printed their
figures as ``logic.failures = 0`` and ``flow.setup_slack_ns = 6.63``.
signoff files a command bench's figures under the bench's own name, so it
found no ``failures`` line and the rows were not measured. Both scripts
now print the bare names (``failures``, ``setup_slack_ns``), as the model
and offset benches do.

1.17 Read energy missed on a compact drawing
--------------------------------------------

The energy bench now reads a 0 and then a 1, with a 5 fF route on Q to
the capture flop, and keeps the worse. On the former drawing it gives
503 fJ, from the read of a 1 (CI run at ff5106d). A split of that
figure on the schematic and the extracted core put most of it in nodes
that swing on every read, so the attempts reduced both the wiring and the
devices that load it.

The sizes were first reduced on the schematic, at tt with the energy split
and at the slow corner with 20 offset samples. The steps are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Step
     - Energy at tt (schematic)
     - Offset sigma, slow
   * - former sizes, both reads
     - 341.8 fJ
     - 6.5% of R_P
   * - clamps 2 um by 0.25 um instead of 4 um by 0.5 um (2.8 um by
       0.35 um saved 10 fJ)
     - 16 fJ less
     - 5.9%
   * - latch, evaluation and inverter devices at 2 um, gate from SEN to
       read at 1 um, output latch inputs at 0.6 and 0.5 um, and a timer
       that starves only its timing edge through one 12 um PMOS
     - 258.9 fJ (redsa 137.3, timer 76.7, ctx_select 19.8, out_latch
       25.0)
     - 6.7%
   * - done pull-ups 0.3 um, its NMOS 1 um, read pull-down 1 um (faster
       end of the read)
     - 270.0 against 269.4 fJ with the gate at 2 um; not kept
     - not run
   * - read switches 1.2 um
     - 7.9 fJ less; not kept
     - 7.2%
   * - A-node precharge 0.6 um
     - 7.8 fJ less; not kept
     - 7.1%
   * - both of the last two
     - not kept
     - 8.9%

The same sizes with 32 fF of estimated wiring spread over the REDSA's
signal nets gave 308.9 fJ, so every femtofarad of REDSA wiring costs about
1.6 fJ. A copy of that deck with a source in each junction's return put
48 fC of the 257 fC drawn per read through the two junctions. The rest
charges capacitance, which is why the wiring weighs so much.

redsa and ctx_select were then redrawn by hand: devices mirrored about one
axis, dummies at the row ends, the control devices on the axis or split
about it, and Metal1 with short Metal2 and Metal3 between neighbours. The
drawing was DRC and LVS clean, with redsa at 220 um2 and ctx_select at
140 um2. The REDSA carried 50.0 fF of wiring, against 82.6 fF before and
a 40 fF target. read, done, hold and SEN climb 10 to 15 um from the core
into the control rows, and done, hold and busy were over their device
capacitance. Seven couplings of the outputs were outside 10%, the worst
OUTP-cn at 0.494 fF against 0.299 fF for OUTN-cp. The three attempts on
that drawing are listed in the table below (``signoff sim`` of the energy,
delay and resolve benches, extracted). The offset sigma is taken over the
first 10 of the 40 samples at the slow corner, because the runs were stopped
there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Energy at tt
     - Read delay, worst of 20
     - Offset at slow, 10 samples
   * - 1
     - sizes of the schematic steps above
     - 366.7 fJ
     - 1.070 ns (slow, -40 C, 1.0 V)
     - sigma 6.9%, mean +3.2% of R_P
   * - 2
     - as 1, with A-node precharge 0.6 um, clamps 1.5 um and SEN driver
       1.4 and 0.7 um
     - 350.8 fJ
     - 1.058 ns
     - sigma 5.8%, mean +0.6%
   * - 3
     - as 2, with read switches 1.5 um and the hold inverters at
       L = 0.13 um
     - 338.4 fJ
     - 1.023 ns
     - sigma 7.0%, mean +2.8%

All three missed the read energy and the read delay. The matched
ctx_select drawing alone, with the former redsa drawing and sizes, also
missed the read delay (1.011 ns at slow, -40 C, 1.0 V, extracted, against
0.996 ns with the former ctx_select drawing in the same ``signoff sim``
runs), so it was not kept either. While the REDSA was drawn, a gate bar
that touched a neighbouring PCell's poly endcap joined two gates. KLayout's
DRC deck does not flag this, and Magic's extraction showed it in LVS. The
bars were moved apart, which set the spacing between the A-node rows and
the rows above them. The 1% read of the
resolve bench went the wrong way at 13, 17 and 20 of the 20 points, so
sen_resolve_margin failed as well. The drawn core cost 108 fJ over its
schematic. 37 fF of the REDSA's 50 fF of wiring is on read, done, hold,
SEN and busy, which swing fully on every read. The design and
the drawing of these attempts are in commit 74fcb33. The sizes, the
timer and the drawing went back to those of the CI run at 931a19b, and
read_energy stays in signoff/pending.

The analysis leaves about 57 fJ in the junctions (measured as above) and
about 20 fJ in the bit lines (estimated from their 23 fF and the 0.36 V
peak of BLP at tt) per read. Switched capacitance takes the rest, most of it in read,
done, hold and SEN and in the A and B nodes, which swing on both sides.
A compact drawing with the control nets under 3 fF each and matched
outputs, together with the schematic sizes above, is estimated at 300 to
310 fJ. Meeting 270 fJ needs a read operation with fewer full-swing nets,
for example read and SEN merged, no done detector, and the A nodes left
to discharge until SEN falls. That change was not described or reviewed.

1.18 One-percent reads of a 0 resolve as a 1 at 1.32 V
------------------------------------------------------

The resolve bench now checks the way of each read. On the former drawing
the 1% read meant to give a 0 resolved as a 1 at all ten points at
1.32 V and at fast, 125 C, 1.0 V (CI run at ff5106d). Those
reads count in resolve.wrong_way, and resolve.sen_ratio still measures the
first output to 10% of VDD, as the row sen_resolve_margin always has. The
nominal offset of the drawn core was -1.46% of R_P at tt and -1.70% at
the fast corner (``make offset-nominal``), larger than the 1% input. With
the clamp-side precharge it is -1.27% and -1.70%, and the 1% read of a 0
still resolves as a 1 at the ten points at 1.32 V (CI run at 69c0992).
The drawing causes most of it: the same bisection on the schematic with its
estimated wire loads gives -0.49% at tt. No fix was made.
The wrong-way count and the ratio of the two resolve times have no row
yet, and stand in signoff/pending (resolve_balance, nominal_offset).

1.19 Read of a 0 after a standby over the read delay limit
----------------------------------------------------------

The delay bench timed the read of a 0, the slower polarity at ss, -40 C,
1.0 V, only 30 ns after another read. A second read path with the data
swapped and Q at 1 now times both polarities from the DC state as well,
which a standby with the supply on leaves. That read of a 0 took
1.0034 ns against 0.9956 ns 30 ns after a read (``signoff sim`` of the
delay bench at slow, -40 C, 1.0 V, extracted redsa and ctx_select). While
the IP idled, the nodes kp and kn between each clamp and its open read
switch charged through the clamp, to 0.76 V 30 ns after a read and
0.975 V after a standby. The charge held there fed the bit line when the
switch closed and kept the clamp off longer, so the A nodes started to
fall later.

PM12 and PM13 now hold kp and kn at VDD while SEN is low, so every read
starts from one state. At VDD the stored charge is largest, so the change
alone made every read as slow as the standby read or slower, and its
delay grows with the capacitance of kp. The SEN driver PMOS went from 2 to
3 um to pay for it. The attempts are listed in the table below, each from
``signoff sim`` of the delay bench at slow, -40 C, 1.0 V on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Read of a 0, standby and next
     - Wiring of kp
   * - 1
     - PM12 and PM13 by the axis, kp on a new track at the bottom of the
       core channel with a Metal3 trunk to the clamp's sources; SEN driver
       3 um
     - 1.0026 and 1.0004 ns, missed
     - 2.48 fF
   * - 2
     - as 1, with the gate from SEN to read at 3 um
     - 1.0063 and 1.0045 ns, missed; the taller control rows loaded read,
       SEN and done
     - 2.48 fF
   * - 3
     - as 1, with the read switch turned so that kp is its inner column,
       under PM12's drain, which comes straight down in Metal1; no new
       track
     - 0.9889 and 0.9874 ns, met
     - 2.51 fF, 0.10 fF of it to read against 0.34 fF in attempt 1

On a copy of the former extracted redsa with the precharge written in by
hand (``signoff sim --schematic`` of the delay and offset benches at
slow), a hold pull-up of 1.2 um and A-node precharge devices of 0.8 um
also recovered the time, but of six paired offset samples the largest
moved outward by 2.7% of R_P. The review of the precharge also showed by a DC
check that below about 0.67 um the A-node precharge cannot hold the A node
of the parallel side above the inverter trip point while the bit lines
charge. Neither change was used. Attempt 3 costs 512.8 fJ at tt
against 502.7 fJ (``signoff sim`` of the energy bench at tt).

The offset sigma at the slow corner moved from 6.78% to 7.83% of R_P over
40 samples (``signoff sim`` of the offset bench at slow). The two new
devices renumber the extracted netlist, so every sample draws its
mismatch afresh. The same 10 first samples (``signoff sim --schematic``
of the offset bench at slow on a copy of the extracted redsa), with PM12
and PM13 held off and the former SEN driver, gave offsets within 1% of
R_P of the drawn ones in each sample.
