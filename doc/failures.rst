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

The remaining energy is dominated by the full discharge of both bit lines,
SL and the fourteen unselected junction tops during the pulse. A third
attempt must cut that discharge once the latch has resolved, or lower the
bit-line capacitance, and is not made yet.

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
