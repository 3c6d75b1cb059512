# harrow-sense

harrow-sense is a non-volatile configuration-bit read path for an automotive
microcontroller on IHP SG13G2. One reliability-enhanced differential sensing
amplifier (REDSA) is shared by eight complementary MTJ pairs through a
transmission-gate context select. A current-starved inverter chain times the
sense-enable pulse (SEN), a static NAND latch holds the result, and a
SystemVerilog sequencer restores the eight bits into a shadow register at
every wake-up. All analog blocks are sg13_lv transistors at 1.0 to 1.32 V and
-40 to 125 C, and every figure is untrimmed.

## 1 Block diagram

```
  MTJ pair i (bench)        harrow_sense (VDD, VSS)
  MP_i --[R]--+     +-------------+ BLP  +-----------+ OUTP +-----------+
  MN_i --[R']-+     | ctx_select  |----->|   redsa   |----->| out_latch |--> Q --> capture flop
              |     | 16 TGs      |----->| clamps,   |----->| NAND SR   |        (sg13g2_dfrbp_1)
  MP0..7, MN0..7 -->|             | BLN  | 19 T core |      +-----------+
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

## 2 Results

The figures below come from one run of `.ci/run` on a clean clone of main
with an empty HOME (`signoff run signoff/harrow_sense.toml`, 15 minutes on
8 cores), at the commit before this table. Every figure is from the
schematic with estimated wire loads, since no block is drawn yet. Rows that
the specification asks for extracted are therefore not signed off, and the
drawn core stands in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| restore_typical: eight contexts, TMR 100%, 0x55 and 0xAA | 0 bits | 0 | tt | met, schematic |
| restore_corners: the same at every corner | 0 bits | 0 | tt, slow, fast, sf, fs | met, schematic |
| restore_codes (own row): 0x33 and 0x0F | 0 bits | 0 | tt | met, schematic |
| read_delay: SEN to Q 50%, flip-flop load | 1 ns | 0.888 ns | slow, -40 C, 1.0 V (worst of 20) | met on the schematic, extraction pending |
| read_delay_stretch | 0.5 ns | 0.888 ns | slow, -40 C, 1.0 V | missed (stretch) |
| offset_sigma: 40 samples | 8% of R_P | 6.61% | slow | met on the schematic, extraction pending |
| offset_sigma_stretch | 5% of R_P | 6.61% | slow | missed (stretch) |
| tmr50_reads: TMR 50%, worst variations | 0 reads | 0 | tt, slow, fast, sf, fs | met, schematic |
| read_energy | 300 fJ | 474 fJ | tt | missed, pending |
| standby_current | 1 uA | 0.42 uA | fast | met, schematic |
| model_delay | 15% | none | tt | model not built, pending |
| logic_bench, logic_reset | 0 | none | | logic bench not built, pending |
| flow_setup_slack, flow_hold_slack, flow_violations | | none | | flow not built, pending |

The worst read delay of each corner, over both temperature ends and both
supply ends, is given in the next table, from the same run.

| Corner | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| read delay (ns) | 0.720 | 0.888 | 0.581 | 0.705 | 0.737 |

The same run's restore bench read back 0x55 and 0xAA at every corner, and
0x33 and 0x0F at typical. Its supply current after done, for both read
paths together, was 0.08 to 0.10 uA at tt, slow and fs, 0.34 uA at sf and
0.92 uA at the fast corner. The planted fault (evaluation devices wired
uncrossed) failed tmr50_reads as it must.

## 3 Set-up and use

The project needs ngspice 45 with OSDI, OpenVAF, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 with pytest, and the sign-off
command `signoff`, which judges every row of the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed stands in `signoff/pending`.

The main job reads the whole path at typical, printing the restored bits
and the read delay:

    make read

The tests build everything from source, run the Python tests and run
`signoff run` on every configuration in `signoff/`:

    make test

## 4 Source tree

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the harrow_sense level with wire loads |
| models/ | the MTJ bench model in Verilog-A |
| rtl/ | the restore sequencer |
| benches/ | ngspice decks of the signoff benches |
| harrow_sense/ | Python: sizing tables, offset measurement |
| tests/ | Python tests, planted faults (tests/faults), own inputs (tests/cases) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
