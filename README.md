# harrow-sense

harrow-sense is a non-volatile configuration-bit read path for an automotive
microcontroller on IHP SG13G2. One reliability-enhanced differential sensing
amplifier (REDSA) is shared by eight complementary MTJ pairs through a
transmission-gate context select. A current-starved inverter chain times the
sense-enable pulse (SEN), a static set/reset latch holds the result, and a
SystemVerilog sequencer restores the eight bits into a shadow register at
every wake-up. All analog blocks are sg13_lv transistors at 1.0 to 1.32 V and
-40 to 125 C, and every figure is untrimmed.

## 1 Block diagram

```
  MTJ pair i (bench)        harrow_sense (VDD, VSS)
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
  restore_seq (SystemVerilog): clk, rst_n --> SEL0..7, START; capture --> cfg[7:0], done
```

A stored 1 has the BLP junction antiparallel. It pulls OUTP low during
evaluation and sets Q.

## 2 Read operation

The bit lines, SL and every junction top sit at 0 V between reads. SL is
returned to VSS by NM6, whose gate is tied to VDD, and each REDSA clamp (gate
at VDD) reaches its bit line through a read switch. While SEN is low the
read switches are open, and the A nodes, the C nodes, the outputs and the
nodes between each clamp and its read switch are precharged to VDD. No
current flows, and every read starts from the same state however long the
IP has idled.

A read runs in three steps, all inside the REDSA.

1. SEN rises and the net read follows it through a transmission gate. The
   read switches close, and the bit lines charge first from the
   clamp-side nodes and then from VDD through the A-node precharge
   devices and the clamps until the clamp current equals
   the junction current (0.21 V at ss, -40 C, 1.0 V up to 0.45 V at ff,
   -40 C, 1.32 V, the peak junction bias that the delay bench printed in the
   CI run of Section 3, with the extracted core).
2. Two slow inverters after read, hold releases the A nodes, which
   discharge at the two junction currents. The inverters, the crossed
   evaluation devices, the feedback pair PM4/PM5 and the latch resolve the
   difference as in "A Reliability-Enhanced Differential Sensing Amplifier
   for Hybrid CMOS/MTJ Logic Circuits" (Sections 2 and 3).
3. When one output falls, done (a NAND of the outputs with weak pull-ups)
   pulls read low, which opens the bit-line path, and two inverters later
   hold lets the A nodes recharge. The C node under the low output is pulled
   to VSS, so the latch holds its low output statically until SEN falls.

Nothing after the decision discharges the lines or leaves an inverter in its
switching region, so a long SEN pulse costs only leakage. The pulse is set
by the starved chain of sen_timer and must last three times the resolve time
from a 1% junction difference (row sen_resolve_margin). Where the chain is
slowest (ss, 125 C, 1.0 V) it outlasts a 10 ns START, which then ends the
pulse. The output latch sees each REDSA output on one inverter and one PMOS
gate, whatever it holds, and Q rises one gate after OUTP falls.

A read still undecided when SEN falls has no specified value. Its read
switches open only as read follows SEN down, so the clamp-side precharge
feeds the bit lines for those few tens of picoseconds. The precharge does
not end the read: the latch and the output precharge race, the
outputs may still part, and Q can still move after SEN falls (harrow-sense
recorded runs, Section 10). Every bench counts such a read as an error,
because its outputs are not beyond 10% and 90% of VDD when SEN falls, and
the real-number model drives Q unknown. The capture flop samples Q at the
end of the cycle after the one in which START is high, at least 10 ns after
SEN falls.

The read energy is budgeted by block at tt, 1.2 V, on the extracted core,
with each leaf on a supply of its own, over a read of a 1 and a read of a
0, the worse kept. The budget is given in the table below. The design does
not meet it yet (harrow-sense failures, Section 1.17).

| Block | Budget (fJ) |
|---|---|
| redsa, with junction and bit-line charge | 170 |
| sen_timer, with its input buffer and the SEN and read drive | 60 |
| ctx_select, the two contexts that change | 22 |
| out_latch, with the rise of Q | 18 |
| design target (specification limit 300 fJ) | 270 |

This operation replaced a first cut in which the clamps charged the bit
lines, SL and the fourteen unselected junction tops to about 0.94 V between
reads, which cost about 150 fJ a read, and in which the floating C nodes
and the NAND output latch made each read lean on the one before
(harrow-sense failures, Sections 1.2 and 1.5 to 1.7). The change was read by two
reviewers who had only the specification and its description; their cases
are in harrow-sense design review, Section 2. A faster end of the read, the
behaviour of an undecided read and a timer that starves only its timing
edge were read by a third before they were built (Section 3 there). The
timer and smaller REDSA sizes were then built on a compact drawing of the
core and not kept, because that drawing leaned and missed the read delay
(harrow-sense failures, Section 1.17). The precharge of the clamp-side
nodes was read by a fourth reviewer before it was built (Section 5 of the
design review).

## 3 Results

The figures below come from one run of `.ci/run` on a clean clone of main
with an empty HOME, at commit 69c0992 (`make test`: the Python tests and
`signoff run` of both configurations, 15 minutes on 8 cores, SIGNOFF OPEN
for harrow_sense and SIGNOFF PASS for harrow_sense_core). In that run
redsa and ctx_select are simulated from their extracted layouts
(capacitance only) and sen_timer and out_latch from their schematics with
estimated wire loads. signoff labels such a mixed run "on the schematic",
because two leaves have no layout. The model row compares the real-number
model with those transistors, and the logic and flow rows come from
Icarus and the OpenROAD flow of the sequencer. Q carries a 5 fF route to
the capture flop, and the energy row keeps the costlier of a read of a 0
and a read of a 1. The delay bench times both polarities on two read
paths, once as the first read after the DC state that a standby leaves
and once 30 ns after another read, and keeps the slowest of the four. The
datasheet (doc/datasheet.rst) gives every row and curve with the run that
made it.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| restore_typical: eight contexts, TMR 100%, 0x55 and 0xAA | 0 bits | 0 | tt | met |
| restore_corners: the same at every corner | 0 bits | 0 | tt, slow, fast, sf, fs | met |
| restore_codes (own row): 0x33 and 0x0F | 0 bits | 0 | tt | met |
| read_delay: SEN to Q 50%, flip-flop load and 5 fF route | 1 ns | 0.989 ns | slow, -40 C, 1.0 V (worst of 20) | met, extracted core |
| read_delay_stretch | 0.5 ns | 0.989 ns | slow, -40 C, 1.0 V | missed (stretch) |
| offset_sigma: 40 samples, worse of both latch states | 8% of R_P | 7.83% | slow | met, extracted core |
| offset_sigma_stretch | 5% of R_P | 7.83% | slow | missed (stretch) |
| tmr50_reads: TMR 50%, worst variations | 0 reads | 0 | tt, slow, fast, sf, fs | met |
| read_energy: the costlier of a read of 0 and of 1 | 300 fJ | 513 fJ | tt | missed, pending |
| standby_current | 1 uA | 0.50 uA | fast | met |
| sen_resolve_margin (own row): SEN width over resolve time from 1% | at least 3 | 3.80 | slow, -40 C, 1.0 V (worst of 20) | met, extracted core |
| model_delay: model against transistors at TMR 100% | 15% | 0.080% | tt | met, model against extracted core |
| logic_bench: self-checking sequencer bench, 24 restores | 0 failures | 0 | Icarus | met, logic |
| logic_reset: unknown or floating outputs after reset | 0 | 0 | Icarus | met, logic |
| flow_setup_slack: routed, slow and fast, 5% derate | at least 0 ns | 6.63 ns | 10 ns clock | met, flow |
| flow_hold_slack | at least 0 ns | 0.106 ns | 10 ns clock | met, flow |
| flow_violations: detailed route | 0 | 0 | | met, flow |
| core_redsa_reads (own row, drawn core): REDSA alone, both data | 0 reads | 0 | tt, slow, fast | met, extracted |
| core_ctx_path (own row, drawn core): worst selected path | 3980 Ohm | 2843 Ohm | slow | met, extracted |
| kit_rule_lu_b, kit_rule_wide_space (own rows, own script) | 0 | 0 | drawn GDS | met |

DRC found no error and LVS matched for both drawn cells (redsa 450 um2,
ctx_select 264 um2 in that run), and all four planted faults (latch inputs
swapped, the SL return drawn at minimum width, done raised one context
early, one select gate left unconnected in the layout) were caught. The
worst read delay of each corner, over both temperature ends and both
supply ends, is given in the next table, from the same run.

| Corner | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| read delay (ns) | 0.751 | 0.989 | 0.572 | 0.755 | 0.752 |

At slow, -40 C, 1.0 V the read of a 0 that starts from the standby state
takes 0.989 ns and the same read 30 ns after another read 0.987 ns. The
offset sigma moved from 6.78% to 7.83% of R_P when the clamp-side
precharge was added, because its two devices renumber the extracted
netlist and every sample then draws its mismatch afresh. Paired samples
on one netlist, with the precharge held off and the former SEN driver,
differ from the drawn ones by under 1% of R_P
(harrow-sense failures, Section 1.19).

The flow times the sequencer at its slow corner with the kit's
1.08 V, 125 C library, because the kit ships no standard-cell library at
1.0 V. The setup slack of 6.63 ns (flow row of the CI run above) leaves
the worst path about 3.4 ns of
the 10 ns clock, so it may grow by a factor of about three in the step
from 1.08 V to 1.0 V. That factor is an estimate; no library at 1.0 V was
made and timed.

The read delay and the resolve margin were recovered on the drawn core by
rerouting the read control, wider devices and a longer starving PMOS in
the timer (harrow-sense failures, Sections 1.13 and 1.14), and the first
read after a standby by the clamp-side precharge with a stronger SEN
driver (Section 1.19 there). The read energy stays missed. A compact
drawing of the core with smaller devices and a single-edge timer reached
338 to 367 fJ in three attempts (extracted, `signoff sim` of the energy,
delay and resolve benches), leaned by more than 1% of R_P and missed the
read delay, so it was not kept (harrow-sense failures, Section 1.17). In
the resolve bench of the same CI run the 1% read of a 0 resolved as a 1
at all ten points at 1.32 V (resolve.wrong_way), and the two resolve
times differ by up to 1.39 times (fast, -40 C, 1.0 V). These figures have
no row yet and stand in signoff/pending.
The recorded runs, including 200 offset samples (6.83% on the schematic)
and TMR 50% with mismatch on the drawn core (one wrong read in 164 at the
fast corner, none at sf and fs), are in harrow-sense recorded runs.

## 4 Set-up and use

The project needs ngspice 45 with OSDI, OpenVAF, Icarus Verilog, KLayout,
Magic and netgen (which signoff calls), OpenROAD-flow-scripts under
`$FLOW_HOME` with its OpenROAD and Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with a virtual environment under `build/venv`
(pytest, gdstk, klayout, numpy, matplotlib, which the Makefile creates and
installs on first use), and the
sign-off command `signoff`, which judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed stands in `signoff/pending`.

Both commands below work on a fresh clone. The main job draws the core and
reads the whole path at typical, printing the restored bits and the read
delay:

    make read

The tests build everything from source, draw the core (`make layout`), run
the Python tests and run `signoff run` on every configuration in
`signoff/`:

    make test

The recorded runs outside CI are make targets: `energy-split`,
`offset-conditions`, `offset-200`, `offset-fast`, `offset-nominal`,
`tmr50-mismatch`, `done-sweep`, `sen-cut`, `crossings`, `no-feedback`,
`delay-supply`, `read-current`, `restore-waves` and `model-fault`.
`make wiring` prints the wiring of each drawn net against its device
capacitance and the coupling of each side of a pair to every switching
net. Their results, failures included, are in harrow-sense
recorded runs and in the datasheet (doc/datasheet.rst). `make datasheet`
draws the datasheet's plots and writes its generated tables from a
sign-off run and the recorded runs:

    make datasheet SIGNOFF_RUN=build/signoff CI_RUN='sign-off run at <commit>'

## 5 Source tree

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the harrow_sense level with wire loads |
| layout/ | the drawing script of redsa and ctx_select, and their pictures |
| models/ | the MTJ bench model in Verilog-A |
| rtl/ | the restore sequencer and the real-number read model |
| tb/ | Icarus testbenches of the sequencer and the model, and their runner |
| flow/ | the OpenROAD flow script of the sequencer, its SDC and settings |
| benches/ | ngspice decks of the signoff benches and the recorded runs |
| harrow_sense/ | Python: sizing tables, offset measurement, model fit, own layout rule checks, datasheet plots |
| tests/ | Python tests, planted faults (tests/faults), own inputs (tests/cases) |
| signoff/ | the configurations, the locked limits and the pending list |
| recorded/ | configurations and a variant patch for the recorded runs |
| doc/ | datasheet, design review, design failures, recorded runs, plots |
