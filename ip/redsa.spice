* ---------------------------------------------------------------------------
* redsa.spice  reliability-enhanced differential sensing amplifier
* ---------------------------------------------------------------------------

.subckt redsa VDD VSS SEN BLP BLN SL OUTP OUTN

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
XPM0 OUTP OUTN VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPM1 OUTN OUTP VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* NMOS threshold mismatch sets part of the core offset. At 2 um, as OUTP
* passed half of VDD in the delay bench at ss, -40 C, 1.0 V, NM0 ran at
* 28 uA/um (gm/ID 9.6 /V, Vov 205 mV in the ss table). 3 um took 15 ps
* off the extracted read there.
XNM0 OUTP OUTN cp   VSS sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p  as=1.02p  pd=3.76u ps=7.36u
XNM1 OUTN OUTP cn   VSS sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p  as=1.02p  pd=3.76u ps=7.36u

* ---------------------------------------------------------------------------
* Read control
* ---------------------------------------------------------------------------
* read follows SEN through a transmission gate and closes the read
* switches. hold, two slow inverters later, releases the A nodes, so the bit
* lines are first charged from VDD through the clamps. Released together
* with the switches, the A nodes would share their charge with empty bit
* lines and both fall below the inverter threshold. Once either output is
* low, done pulls read down and, two inverters later, lets the A nodes
* recharge. The bit-line path is always open before the precharge turns
* on, and no inverter is left in its switching region after the decision.
* weak pull-ups make done slow, so a short dip of both outputs ends no read.
* The gate from SEN to read is 2 um: at 1 um read rose 0.11 ns after SEN
* on the extracted layout at ss, -40 C, 1.0 V, at 2 um 0.08 ns, and 0.07 ns
* with the present SEN driver.
XPD0 done OUTP VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD1 done OUTN VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND0 done OUTP nd   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XND1 nd   OUTN VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPK0 busy done VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK0 busy done VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNT0 read busy SEN  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XPT0 read done SEN  VDD sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNT1 read done VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* A late release lets the bit lines settle. On the schematic, L = 0.26 um
* took the offset sigma at the slow corner from about 7.8% to 6.6% of R_P
* over 20 samples, but the extracted wiring of read and hold then delayed
* the release to 0.52 ns after read at ss, -40 C, 1.0 V. At these sizes it
* comes 0.35 ns after read there, and an earlier release no longer
* shortened the read.
XPL0 readb read VDD VDD sg13_lv_pmos w=0.3u  l=0.2u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNL0 readb read VSS VSS sg13_lv_nmos w=0.3u  l=0.2u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPL1 hold readb VDD VDD sg13_lv_pmos w=0.6u l=0.2u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNL1 hold readb VSS VSS sg13_lv_nmos w=0.15u l=0.2u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
* Small on the outputs, which see only the latch. They do not end an
* undecided read: with SEN cut to 1.34 ns on a 1% read at ss, -40 C, 1.0 V
* (make sen-cut, extracted core) the outputs were at 0.40 and 0.55 V when
* SEN fell, Q last moved 0.47 ns later and both outputs were back at 90%
* of VDD 1.6 ns after the fall. At fs, -40 C, 1.0 V that read had
* resolved and the low output was back 1.5 ns after the fall.
XPM2 OUTP SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPM3 OUTN SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* A nodes also feed the bit-line charge until hold rises. In the delay
* bench at ss, -40 C, 1.0 V they carry up to 26 and 33 uA there with 0.10
* and 0.13 V across them.
XPM6 ap   hold VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPM7 an   hold VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* C nodes to VDD: left alone, PM4 and PM5 latch the last read's state onto
* them and the next read leans about 2% of R_P towards the opposite bit
XPM10 cp  SEN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM11 cn  SEN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Clamp-side nodes to VDD: left floating, they charged through the clamps
* while the IP idled, to 0.76 V 30 ns after a read and 0.975 V after a long
* standby at ss, -40 C, 1.0 V, and a read of a 0 from the standby state
* took 8 ps longer than the next one.
XPM12 kp  SEN  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPM13 kn  SEN  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Discharge branches
* ---------------------------------------------------------------------------
* Clamp gates sit at VDD. Long and wide: their threshold mismatch maps onto
* the junction current. While the bit lines charge in the delay bench at
* ss, -40 C, 1.0 V they peak at 11 and 13 uA/um with 0.45 and 0.42 V
* across them, where the L = 0.5 um ss table gives gm/ID 11 and 10 /V
* and Vov 160 and 180 mV at VDS 0.5 V.
XNM4 ap   VDD  kp   VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNM5 an   VDD  kn   VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
* Read switches: the bit lines, SL and every junction top stay at 0 V
* between reads instead of creeping up to the clamp level, which
* cost about 150 fJ a read. When hold releases the A nodes in the delay
* bench at ss, -40 C, 1.0 V, each drops about 0.15 V, 4.4 kOhm at 34 uA
* and 3.1 kOhm at 46 uA. That is close to R_P and short of deep triode, so
* their resistance dilutes the other offset terms at that corner.
XNM8 kp   read BLP  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNM9 kn   read BLN  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
* SL return, always on. It carries both junction currents, at most 0.19 mA
* in the delay bench at ff, 125 C, 1.32 V. At ss, -40 C, 1.0 V it drops
* 9 mV at 73 uA, about 120 Ohm.
XNM6 SL   VDD  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.52p  as=2.12p  pd=9.52u ps=14.1u

* ---------------------------------------------------------------------------
* Inverters Inv.0 and Inv.1
* ---------------------------------------------------------------------------
* Strong pull-ups put the trip point high, so the faster A node is read
* early while the feedback still holds the slower one above it. With 2 um
* pull-ups the sizing tables at VDS = VDD/2 put the trip at 0.51 V at ss,
* -40 C, 1.0 V, 0.65 V at tt and 0.75 V at ff. At ss VDD is below
* Vtn + |Vtp|, both devices are in weak inversion at the trip and the
* ratio gains little, so 4 um mainly drives the wired B nodes faster. It
* took 50 ps off the extracted read at ss, -40 C, 1.0 V.
XPI0 bp   ap   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNI0 bp   ap   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPI1 bn   an   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNI1 bn   an   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Evaluation
* ---------------------------------------------------------------------------
* Crossed: the faster side's inverter pulls the slower side's output low.
* At 2 um, as the faster inverter output passed half of VDD in the delay
* bench at ss, -40 C, 1.0 V, NM2 carried 1.4 uA/um (gm/ID 26 /V in the ss
* table, weak inversion). 3 um took 25 ps off the extracted read there.
XNM2 cp   bn   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p  as=1.02p  pd=3.76u ps=7.36u
XNM3 cn   bp   VSS  VSS sg13_lv_nmos w=3u   l=0.13u ng=2 ad=0.57p  as=1.02p  pd=3.76u ps=7.36u

* ---------------------------------------------------------------------------
* End of read
* ---------------------------------------------------------------------------
* After done the A nodes recharge and the evaluation devices turn off, so
* the low output would stop at about 15% of VDD. The C node under the low
* output is pulled to VSS instead, and the latch holds it there statically.
XNM14 cp   OUTN ep  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM15 ep   done VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM16 cn   OUTP en  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM17 en   done VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Feedback PM4 and PM5
* ---------------------------------------------------------------------------
* A falling C node lets the other side's C charge hold up its own A node.
XPM4 ap   cp   cn   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPM5 an   cn   cp   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u

.ends redsa
