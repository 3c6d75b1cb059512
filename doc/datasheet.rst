======================
harrow-sense datasheet
======================

1 Description
=============

harrow-sense restores eight non-volatile configuration bits at every
wake-up of an automotive microcontroller on IHP SG13G2. Each bit is held by
a complementary pair of magnetic tunnel junctions (MTJ). One
reliability-enhanced differential sensing amplifier (REDSA) is shared by
the eight pairs through a transmission-gate context select. A
current-starved inverter chain times the sense-enable pulse (SEN), a
static latch holds the result, and a SystemVerilog sequencer reads the
eight contexts in turn into a shadow register. The analog blocks use
sg13_lv transistors only and work from 1.0 to 1.32 V and from -40 to
125 C. No figure relies on a trim.

The blocks are connected as shown below::

     MTJ pair i            harrow_sense (VDD, VSS)
     MP_i --[R]--+     +-------------+ BLP  +-----------+ OUTP +-----------+
     MN_i --[R']-+     | ctx_select  |----->|   redsa   |----->| out_latch |--> Q --> capture flop
                 |     | 16 TGs      |----->| clamps,   |----->| set/reset |        (sg13g2_dfrbp_1)
     MP0..7, MN0..7 -->|             | BLN  | read ctrl |      +-----------+
                 |     +------^------+      +--^-----^--+
     bottoms ----+-- SL ------|----------------|-----+
                              | SEL0..7        | SEN
                              |           +----+------+
                              |           | sen_timer |<-- START
                              |           +-----------+
     restore_seq: clk, rst_n --> SEL0..7, START; capture flop --> cfg[7:0], done

A stored 1 has the BLP junction antiparallel (R_AP) and the BLN junction
parallel (R_P). It pulls OUTP low during the read and sets Q.

Between reads the bit lines, SL and every junction top sit at 0 V and no
current flows. The nodes between each clamp and its read switch are held
at VDD meanwhile, so every read starts from the same state however long
the part has idled. When SEN rises, the read switches of the REDSA close
and the bit lines charge from those nodes and then from VDD through the
A-node precharge devices and the clamps, whose gates are at VDD, until
the clamp current equals the junction current. Two slow inverters later, hold releases the A nodes. The
A node on the side of the lower resistance falls faster, the inverters
and the feedback pair PM4 and PM5 amplify the difference, and the latch
resolves. As soon as
either output is low, the done detector opens the bit-line path and the A
nodes recharge, so a long SEN pulse costs only leakage. The output latch
sees each REDSA output on one inverter gate and one PMOS gate, and Q rises
one gate after OUTP falls.

A read still undecided when SEN falls has no defined value. The output
precharge does not end it, and Q can still change after the fall (0.47 ns
after it at slow with SEN cut to 1.34 ns, ``make sen-cut`` on the extracted
core, harrow-sense recorded runs, Section 10). Every bench counts such a read as an error, the real-number
model drives Q unknown, and the capture flop samples Q at least 10 ns
after SEN falls. The flow times the sequencer with the kit's 1.08 V,
125 C library at its slow corner, because the kit has no library at
1.0 V.

2 Pins
======

2.1 Read path
-------------

The pins of the analog read path (subcircuit ``harrow_sense``) are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.0 to 1.32 V
   * - VSS
     - supply
     - ground
   * - START
     - input
     - starts a read; SEN rises with it and falls at the end of the timer's
       pulse or when START falls, whichever comes first
   * - SEL0 to SEL7
     - input
     - context select, at most one high; high connects pair i to the bit
       lines
   * - MP0 to MP7
     - analog
     - top of the BLP junction of pair i
   * - MN0 to MN7
     - analog
     - top of the BLN junction of pair i
   * - SL
     - analog
     - common bottom of all sixteen junctions, returned to VSS inside the
       REDSA
   * - Q
     - output
     - read result, 1 for an antiparallel BLP junction, held until the next
       read
   * - QB
     - output
     - complement of Q

2.2 Restore sequencer
---------------------

The ports of the sequencer (module ``restore_seq``) are listed in the
table below. A capture flop (sg13g2_dfrbp_1) clocked by clk and reset by
rst_n takes Q and drives sense_q.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - sequencer and capture clock, 10 ns period in every bench
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sense_q
     - input
     - output of the capture flop
   * - sel[7:0]
     - output
     - to SEL0 to SEL7, one-hot during a read, all low otherwise
   * - start
     - output
     - to START, high for one clock cycle per context
   * - cfg[7:0]
     - output
     - shadow register, bit i from context i
   * - done
     - output
     - high once the eighth bit is stored, until the next reset

3 Restore sequence
==================

After rst_n rises, the sequencer waits two clock cycles and then spends
four cycles on each context, so done rises on the 35th rising clock edge
after reset. The four cycles of a context are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cycle
     - Action
   * - 1
     - sel selects the context, START low, and the select settles
   * - 2
     - START high; SEN rises and the REDSA reads the pair into Q
   * - 3
     - START low; SEN has fallen and the REDSA precharges. The capture flop
       takes Q on the clock edge that ends this cycle
   * - 4
     - the sequencer stores sense_q into cfg on the edge that ends this
       cycle

sel and start leave flops on the same edge, so sel changes only on an edge
where START falls or is already low. After done, sel stays zero and START
low until the next reset. The restore bench was run at a 10 ns clock. A
clock period below the timer's pulse ends SEN early through START, and the
resolve margin of Section 4 was measured with START high for 10 ns.

One restore at the typical corner is shown in the figure below, for the
copy of the restore bench that stores 0x55.

.. figure:: restore_timing.png

   Restore of 0x55 at tt (``make restore-waves``, extracted redsa and
   ctx_select, schematic sen_timer and out_latch).

3.1 Sequencer verification
--------------------------

The sequencer is checked in Icarus by a self-checking testbench around
restore_seq and the real-number model (tb/restore_seq_tb.sv). It restores
0x00, 0xFF, 0x55, 0xAA, 0x33, 0x0F and 16 further patterns drawn with seed
7, with a reset in the middle of two restores, and checks the schedule of
sel and start, each cfg bit, done on the 35th edge and nothing moving
after it. A reset test (tb/reset_tb.sv) drives rst_n and sense_q unknown,
then known, and counts every unknown or floating output bit at each clock
edge after reset. The sequencer also runs through the kit's stock
OpenROAD flow at a 10 ns clock, with the slow and fast libraries, a 5%
derate and 0.2 ns of setup uncertainty (flow/run_flow.sh). The figures of
all three are rows of Section 4.

4 Electrical characteristics
============================

The rows of the specification and of the project were measured by the
sign-off run named at the head of each table below. In the source column,
extracted means that redsa and ctx_select were simulated from their
extracted layouts (capacitance only) and sen_timer and out_latch from
their schematics with the estimated wire loads of the top level. Model,
logic and flow rows come from the real-number model, the Icarus benches
and the OpenROAD flow of the sequencer. Stretch rows gate nothing.

4.1 Read path
-------------

.. include:: characteristics.rst
   :start-after: .. begin-rows
   :end-before: .. end-rows

4.2 Drawn cells
---------------

.. include:: characteristics.rst
   :start-after: .. begin-core
   :end-before: .. end-core

5 Characteristic curves
=======================

5.1 Read delay against supply
-----------------------------

The read delay was measured on the extracted core at four supplies, both
temperature ends and the process of every corner, as shown in the figure
below.

.. figure:: delay_supply.png

   Read delay from SEN to Q (``make delay-supply``, extracted redsa and
   ctx_select, schematic sen_timer and out_latch).

.. include:: characteristics.rst
   :start-after: .. begin-delay
   :end-before: .. end-delay

5.2 Offset
----------

The offset is the relative junction difference (R_BLP - R_BLN) / R_BLN at
which the read changes from 0 to 1, found by bisection with both junctions
parallel. The 200 samples of the schematic are shown in the figure below
beside the 40 samples of the extracted core from the sign-off run.

.. figure:: offset_histogram.png

   Offset at the slow corner (``make offset-200`` on the schematic, and row
   offset_sigma of the sign-off run, extracted redsa and ctx_select).

5.3 Read energy by block and phase
----------------------------------

The energy of one read at tt, with each leaf on a supply of its own, is
split in the figure below.

.. figure:: energy_split.png

   Read energy at tt (``make energy-split``, extracted redsa and
   ctx_select, schematic sen_timer and out_latch).

5.4 Reads at TMR 50% with mismatch
----------------------------------

Reads at TMR 50% with the worst junction variations and 40 mismatch
samples at the fast and sf corners are shown in the figure below. At the
fast corner one sample read 1 against a stored 0 twice, which stands in
the pending list. The cause is given in harrow-sense failures, Section
1.15.

.. figure:: tmr50_mismatch.png

   Outcome of each read at TMR 50% (``make tmr50-mismatch``, schematic).

5.5 Feedback pair
-----------------

The figure below sets the offset of 40 samples with PM4 and PM5 beside
the same samples of a copy without them. The feedback pair brings no
measurable reduction of the offset in this read path, because the read
ends as soon as one output falls and the C nodes start every read at VDD.

.. figure:: no_feedback.png

   Offset with and without PM4 and PM5 at the slow corner
   (``make offset-200`` and ``make no-feedback``, schematic).

5.6 Drawn cells
---------------

The drawn redsa and ctx_select are shown in the figures below.

.. figure:: layout_redsa.png

   redsa (``make layout-png``, drawn layout).

.. figure:: layout_ctx_select.png

   ctx_select (``make layout-png``, drawn layout).

6 Junction read current
=======================

The junction model is static and has no read disturb, so the current that
a read drives through the parallel junction is given for the user of the
junction to judge against its disturb data. The bench reads a stored 1 and
a stored 0 at 1.32 V with the oxide of both junctions of each pair 3% thin
(R_P about 18% low), the low-resistance end of the junction variations
of the benches. The current is measured in series with the parallel
junction by a zero-volt source between the IP's pin and the junction,
outside the IP. The duration is the time from the first rise of the
current through half of its peak to its last fall through that level
within the read.

.. include:: characteristics.rst
   :start-after: .. begin-current
   :end-before: .. end-current

The current stops when the done detector opens the bit-line path, so each
read stresses the junction for well under a nanosecond, however long SEN
lasts. These figures come from ``make read-current`` on the extracted
redsa and ctx_select with the schematic sen_timer and out_latch.

7 Real-number model
===================

7.1 Equations
-------------

The SystemVerilog model ``read_path_model`` (rtl/read_path_model.sv) stands
for one read of the whole path, from the two selected junction resistances
and SEN to Q. It judges the relative difference of the pair less the
offset,

.. code-block:: text

    x   = (R_BLP - R_BLN) / R_BLN - OFFSET_PCT / 100
    Q   = 1 for x > 0, 0 for x < 0
    t_d = T_ONE - TAU * ln|x|          (SEN rise to the 50% point of Q)

with T_ONE and TAU taken apart for a rising and a falling Q. The
relative difference is that of the offset bisection, so the offset carries
over unchanged. The law follows a regenerative latch, whose decision time
grows with the logarithm of its input, and it diverges at the offset. The
resistances are the junctions' zero-bias values at the corner's
temperature, so the fit absorbs the bias roll-off of TMR.

Each parameter is set by a block simulation, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Block simulation
   * - OFFSET_PCT
     - offset bisection at tt on the nominal netlist, both first states of
       the latch, the result farther from zero
   * - T_ONE_RISE_NS, TAU_RISE_NS
     - delay bench reads of a stored 1 at TMR 50% and 150% at tt, fitted
       through both points
   * - T_ONE_FALL_NS, TAU_FALL_NS
     - the same for a stored 0

A read that the model can't judge drives Q unknown and is counted in
``unjudged``, with a message. That covers a resistance that is not
positive and finite, SEN unknown, a pair exactly at the offset, and SEN
falling before the decision.

7.2 Fit and agreement
---------------------

The model bench (``signoff sim signoff/harrow_sense.toml model --corner
tt``) runs the bisection and the transistor reads at TMR 50%, 100% and
150%, fits the law at 50% and 150%, runs the model in Icarus at TMR 100%
with the SEN width of the transistor run, and compares the worse polarity
with the transistors. TMR 100% is not a fit point.

.. include:: characteristics.rst
   :start-after: .. begin-model
   :end-before: .. end-model

The read delay hardly depends on TMR at tt (TAU is about 1% of T_ONE),
because most of it is the fixed latency of the read control, the hold
release and the output latch. The same bench under the planted fault
shows that the model follows the transistors rather than a stored figure.
Note that the offset at tt on the extracted core is larger than on the
schematic (-0.29% and -0.10% of R_P for the two latch states, harrow-sense
recorded runs, Section 2), a sign of the layout asymmetry of the control
block.

8 Sensing error estimate
========================

8.1 Method
----------

The estimate applies the decision law of the real-number model: a read
returns 1 where x = (R_BLP - R_BLN) / R_BLN exceeds the offset. A stored 1
gives x = T and a stored 0 gives x = -T / (1 + T), where T is the TMR of
the antiparallel junction at its read bias and temperature. The junction
model gives it as::

    T = TMR(temp) (1 - 0.03) / (1 + (V / 0.5 V)^2)

The 3% TMR variation is taken in the worse direction for both data.
TMR(temp) is TMR at 25 C, clipped there on the cold side and lower when
hot, and V is the bias of the antiparallel junction when the first
inverter output switches (``vj_switch`` of the delay bench in the sign-off
run). The oxide variation is common to the pair and cancels in x. A stored
1 is read wrong where the offset lies above T and a stored 0 where it lies
below -T / (1 + T).

Four offset distributions are used: a normal distribution with the mean
and sigma of the 40 extracted samples of row offset_sigma, one with those
of the 200 schematic samples of ``make offset-200``, the 200 samples
counted directly, and the 40 extracted samples again with the bias and
temperature of the fast corner (ff, 125 C, 1.32 V), where the junction
keeps the least signal. No offset was measured at the fast corner, so the
last case carries the slow corner's offsets over.

8.2 Result
----------

The error rate against TMR is shown in the figure below.

.. figure:: error_estimate.png

   Mean sensing error rate (model: decision law with the offsets of the
   sign-off run, extracted, and of ``make offset-200``, schematic).

.. include:: characteristics.rst
   :start-after: .. begin-estimate
   :end-before: .. end-estimate

The rates for normal distributions far below 1/200 are extrapolation
beyond the sampled range, and a 40-sample sigma lies within about 0.8 to
1.2 times the true sigma. The offset was measured with both junctions near
R_P, whereas a read of stored data has one junction at R_AP and
different bit-line currents. The law assumes that the offset holds at both
levels. The wrong reads of Section 5.4 came from one sample at the fast
corner, where the last case of the table gives its highest rates.

8.3 Comparison with the REDSA paper
-----------------------------------

"A Reliability-Enhanced Differential Sensing Amplifier for Hybrid CMOS/MTJ
Logic Circuits" gives a sensing error rate of 0.09 at TMR 100% with a
process variation of 10% in its Table 2. The figures differ in three ways.
The paper simulates a 40 nm process, this design the 130 nm SG13G2. The
paper names no corner, whereas this estimate uses the slow corner (ss, -40
C, 1.0 V), where the offset row is measured, and the fast corner for the
bias. The paper applies its 10% process variation and 3% junction
variations in 1000 Monte Carlo runs of the REDSA alone, with device sizes
that it does not give (Section 4.1), whereas here the kit's mismatch
models act on the sized devices of Section 9 in the whole read path, and
the junction variations enter as fixed worst cases. The offset sigma that
the paper's rate corresponds to in the same law is given with the table
above.

9 Sizing
========

The paper lists no device sizes, so its devices are taken at the smallest
sg13_lv device (W = 0.15 um, L = 0.13 um). Every device of the four
netlists whose size differs from that or that the paper does not have is
listed in the table below, named as in the netlists without the leading X
(PB0-7 stands for PB0 to PB7). The last column gives the figure that the
netlist states beside the device, from the kit's sizing tables (``make
tables``) or from the benches. ``make datasheet`` checks every size
against the netlists.

.. sizing-table-start

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 34 30

   * - Block
     - Devices
     - W / L (um)
     - Role and reason
     - Figure in the netlist
   * - redsa
     - PM0, PM1
     - 1 / 0.13
     - latch PMOS, kept at the size of the first cut
     - none
   * - redsa
     - NM0, NM1
     - 3 / 0.13 (ng = 2)
     - latch NMOS; their threshold mismatch sets part of the core offset,
       and 3 um took 15 ps off the extracted read at ss, -40 C, 1.0 V
     - 28 uA/um, gm/ID 9.6 /V and Vov 205 mV at 2 um in the ss table
   * - redsa
     - PM2, PM3
     - 0.5 / 0.13
     - output precharge, small because the outputs see only the latch
     - low output back at 90% of VDD 1.6 ns after a cut SEN falls (fs,
       -40 C, 1.0 V, make sen-cut, extracted)
   * - redsa
     - PM6, PM7
     - 1 / 0.13
     - A-node precharge, gated by hold instead of SEN, which also feeds the
       bit-line charge until hold rises
     - 26 and 33 uA with 0.10 and 0.13 V across them (ss, -40 C, 1.0 V)
   * - redsa
     - PM4, PM5
     - 0.5 / 0.13
     - feedback pair; weaker or stronger devices both raised the offset
       sigma (harrow-sense failures, Section 1.4)
     - none
   * - redsa
     - NM4, NM5
     - 4 / 0.5 (ng = 2)
     - clamps with gates at VDD, long and wide because their threshold
       mismatch maps onto the junction current
     - 11 and 13 uA/um, gm/ID 11 and 10 /V, Vov 160 and 180 mV in the ss
       table at L = 0.5 um
   * - redsa
     - NM6
     - 8 / 0.13 (ng = 4)
     - SL return with its gate at VDD, where the paper's NM6 is a foot
       gated by SEN
     - at most 0.19 mA at ff, 125 C, 1.32 V; 9 mV at 73 uA at ss, -40 C,
       1.0 V
   * - redsa
     - PI0, PI1
     - 4 / 0.13 (ng = 2)
     - inverter pull-ups; a high trip point reads the faster A node early,
       and 4 um drives the wired B nodes faster
     - trip at 0.51 V (ss), 0.65 V (tt) and 0.75 V (ff) with 2 um; 4 um
       took 50 ps off the extracted read
   * - redsa
     - NI0, NI1
     - 0.5 / 0.13
     - inverter NMOS, small beside the pull-ups for the high trip point
     - none
   * - redsa
     - NM2, NM3
     - 3 / 0.13 (ng = 2)
     - evaluation devices; 3 um took 25 ps off the extracted read
     - 1.4 uA/um and gm/ID 26 /V at 2 um in the ss table, weak inversion
   * - redsa
     - NM8, NM9
     - 2 / 0.13
     - read switches, not in the paper; they keep the bit lines, SL and
       the junction tops at 0 V between reads
     - 0.15 V drop, 4.4 kOhm at 34 uA and 3.1 kOhm at 46 uA (ss, -40 C,
       1.0 V)
   * - redsa
     - PM10, PM11
     - 0.3 / 0.13
     - C-node precharge, not in the paper; without it the next read leans
       about 2% of R_P towards the opposite bit
     - none
   * - redsa
     - PM12, PM13
     - 0.15 / 0.13
     - clamp-side precharge, not in the paper; without it the nodes
       between clamp and read switch charge through the clamp while the
       IP idles, and a read after a standby is slower than the next one
     - 0.76 V 30 ns after a read and 0.975 V after a standby without it,
       so a read of a 0 took 1.0034 against 0.9956 ns (``signoff sim`` of
       the delay bench at commit 6070c21, extracted, ss, -40 C, 1.0 V)
   * - redsa
     - NM14, NM15, NM16, NM17
     - 0.3 / 0.13
     - end-of-read pull-down of the C node under the low output, not in
       the paper
     - low output stops at about 15% of VDD without them
   * - redsa
     - PD0, PD1
     - 0.15 / 0.13
     - done detector pull-ups, not in the paper; weak, so a short dip of
       both outputs ends no read
     - none
   * - redsa
     - ND0, ND1
     - 0.5 / 0.13
     - done detector NMOS stack, not in the paper
     - none
   * - redsa
     - PK0
     - 0.3 / 0.13
     - busy inverter PMOS, read control, not in the paper
     - none
   * - redsa
     - NK0
     - 0.15 / 0.13
     - busy inverter NMOS, read control, not in the paper
     - none
   * - redsa
     - NT0, PT0
     - 2 / 0.13
     - transmission gate from SEN to read, not in the paper
     - read 0.11 ns after SEN at 1 um and 0.08 ns at 2 um (extracted, ss,
       -40 C, 1.0 V)
   * - redsa
     - NT1
     - 0.5 / 0.13
     - read pull-down on done, not in the paper
     - none
   * - redsa
     - PL0, NL0
     - 0.3 / 0.2
     - first inverter of the hold chain, not in the paper; a late release
       of the A nodes lets the bit lines settle
     - at L = 0.26 um the sigma fell from about 7.8% to 6.6% of R_P on the
       schematic; hold now comes 0.35 ns after read (extracted, ss, -40 C,
       1.0 V)
   * - redsa
     - PL1
     - 0.6 / 0.2
     - second inverter of the hold chain, PMOS
     - as for PL0
   * - redsa
     - NL1
     - 0.15 / 0.2
     - second inverter of the hold chain, NMOS
     - as for PL0
   * - ctx_select
     - PB0-7
     - 0.5 / 0.13
     - input inverter of each select, so the IP's own supply drives every
       gate
     - none
   * - ctx_select
     - NB0-7
     - 0.3 / 0.13
     - input inverter of each select, NMOS
     - none
   * - ctx_select
     - PS0-7
     - 1 / 0.13
     - gate driver of each context, PMOS
     - none
   * - ctx_select
     - NS0-7
     - 0.5 / 0.13
     - gate driver of each context, NMOS
     - none
   * - ctx_select
     - NP0-7, NN0-7
     - 2 / 0.13
     - transmission-gate NMOS; the width sets the series share of the
       offset
     - about 4% of R_P at the slow corner; 47 and 56 mV, 1.6 kOhm at 30 uA
       and 1.3 kOhm at 44 uA (ss, -40 C, 1.0 V)
   * - ctx_select
     - PP0-7, PN0-7
     - 0.5 / 0.13
     - transmission-gate PMOS, small because the bit lines stay under
       about 0.5 V, where it hardly conducts
     - no current at ss, -40 C, 1.0 V; about 2 uA beside 82 and 106 uA in
       the NMOS at ff, 125 C, 1.32 V
   * - sen_timer
     - PI0, PI1
     - 0.3 / 0.13
     - input buffer, PMOS
     - none
   * - sen_timer
     - NI0, NI1
     - 0.15 / 0.13
     - input buffer, NMOS
     - none
   * - sen_timer
     - PD1-3, ND1-3
     - 0.15 / 0.13
     - switches of the starved stages
     - none
   * - sen_timer
     - SP1, SP3, SN1-3
     - 0.15 / 2.9
     - starving devices on the output side of the switches, gates on the
       rails, no bias branch and no static current
     - 6.5 uA/um for the PMOS against 39 uA/um for the NMOS at
       L = 2.9 um in the ss table
   * - sen_timer
     - SP2
     - 0.15 / 4.5
     - starving PMOS of the second stage, longer so that SEN lasts three
       resolve times on the extracted core
     - at L = 2.9 um the d2 rise took 3.6 ns of a 5.8 ns pulse; at 4.5 um
       SEN lasts about 8.6 ns (ss, -40 C, 1.0 V)
   * - sen_timer
     - PR0, NR0, NR1
     - 0.15 / 0.13
     - edge restore inverters
     - none
   * - sen_timer
     - PR1
     - 0.3 / 0.13
     - edge restore, second inverter PMOS
     - none
   * - sen_timer
     - PF0, PF1, NF0, NF1
     - 0.42 / 0.13
     - pulse former, SEN = START and not delayed START
     - none
   * - sen_timer
     - PS0
     - 3 / 0.13
     - SEN driver PMOS; the faster edge pays for the clamp-side precharge
     - 94 uA/um in the ss table; SEN rises from 10% to 90% in 185 ps at
       3 um and 243 ps at 2 um, read follows SEN by 70 and 79 ps (a copy
       of the delay bench that saves SEN and read, extracted, ss, -40 C,
       1.0 V)
   * - sen_timer
     - NS0
     - 1 / 0.13
     - SEN driver NMOS
     - 170 uA/um in the ss table
   * - out_latch
     - PS, PR
     - 1.2 / 0.13
     - input inverters, PMOS, doubled with the NMOS to keep the threshold
     - threshold 0.49 V at ss, -40 C, 1.0 V; the losing output dips to
       0.53 to 0.55 V from a 1% input; 25 ps off the extracted read
   * - out_latch
     - NS, NR
     - 1 / 0.13
     - input inverters, NMOS, keep the threshold under half of VDD
     - as for PS
   * - out_latch
     - PQ, PB, NQ, NB
     - 1.5 / 0.13
     - set and reset drivers
     - 141 uA for the PMOS and 255 uA for the NMOS at VGS = VDS = VDD in
       the ss table
   * - out_latch
     - PKQ, NKQ, PKB, NKB
     - 0.15 / 0.5
     - keeper, long so that every driver overpowers it at every corner
     - none

.. sizing-table-end

10 Recorded runs
================

The runs that no row judges are make targets, and each leaves its results
under ``build/recorded``. They are listed in the table below, failures
included. harrow-sense recorded runs gives the results of the first six in
detail. Unless stated, a run is on the schematic with the estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Command
     - Run
     - Result
   * - ``make offset-conditions``
     - nominal offset at tt with each pattern of the other contexts and
       each first state of the latch
     - the other contexts do not move the offset, the latch state by about
       0.4% of R_P
   * - ``make offset-200``
     - offset with 200 mismatch samples at the slow corner
     - Section 5.2
   * - ``make no-feedback``
     - offset and TMR 50% benches without PM4 and PM5
     - Section 5.5
   * - ``make energy-split``
     - read energy by block and phase at tt, extracted redsa and
       ctx_select
     - Section 5.3
   * - ``make crossings``
     - shortest benches at the crossings that the locked corners leave out
     - no block stopped working; a bit line can float up during a long
       standby
   * - ``make tmr50-mismatch``
     - TMR 50% with the worst variations and 40 samples at fast and sf
     - failed: 1 of 164 reads wrong at fast, none at sf and fs (Section 5.4), pending
   * - ``make delay-supply``
     - read delay at 1.0, 1.1, 1.2 and 1.32 V, -40 and 125 C, every
       corner's process, extracted redsa and ctx_select
     - Section 5.1
   * - ``make read-current``
     - parallel-junction current at 1.32 V with the oxide 3% thin, every
       corner's process at -40 and 125 C, extracted redsa and ctx_select
     - Section 6
   * - ``make restore-waves``
     - one restore at tt with its waveforms written out, extracted redsa
       and ctx_select
     - Section 3
   * - ``make model-fault``
     - model bench at tt on the design and on a copy with the SL return
       NM6 at minimum width, and that copy's delay bench at the slow
       corner, extracted redsa and ctx_select
     - Section 7.2

``make datasheet`` draws the figures and writes the generated tables from
a sign-off run and these recorded runs. It takes the run's folder and
name as ``SIGNOFF_RUN`` and ``CI_RUN``, and it fails on any missing or
unreadable input.
