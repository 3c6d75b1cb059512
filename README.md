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

RESULTS_TABLE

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
