* ---------------------------------------------------------------------------
* redsa.spice  reliability-enhanced differential sensing amplifier
* ---------------------------------------------------------------------------

.subckt redsa VDD VSS SEN BLP BLN SL OUTP OUTN

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
XPM0 OUTP OUTN VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPM1 OUTN OUTP VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* NMOS at 2 um: their threshold mismatch sets part of the core offset
XNM0 OUTP OUTN cp   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNM1 OUTN OUTP cn   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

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
* weak pull-ups make done slow, so a short dip of both outputs ends no read
XPD0 done OUTP VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD1 done OUTN VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND0 done OUTP nd   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XND1 nd   OUTN VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPK0 busy done VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK0 busy done VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNT0 read busy SEN  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPT0 read done SEN  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNT1 read done VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* L = 0.26 um: a later release let the bit lines settle and took the offset
* sigma at the slow corner from about 7.8% to 6.6% of R_P over 20 samples
XPL0 readb read VDD VDD sg13_lv_pmos w=0.3u  l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNL0 readb read VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPL1 hold readb VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNL1 hold readb VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
* small on the outputs, which see only the latch
XPM2 OUTP SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPM3 OUTN SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* A nodes also feed the bit-line charge until hold rises
XPM6 ap   hold VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPM7 an   hold VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
* C nodes to VDD: left alone, PM4 and PM5 latch the last read's state onto
* them and the next read leans about 2% of R_P towards the opposite bit
XPM10 cp  SEN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM11 cn  SEN  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Discharge branches
* ---------------------------------------------------------------------------
* Clamp gates sit at VDD. Long and wide: their threshold mismatch maps onto
* the junction current.
XNM4 ap   VDD  kp   VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNM5 an   VDD  kn   VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
* Read switches: the bit lines, SL and every junction top stay at 0 V
* between reads instead of creeping up to the clamp level, which
* cost about 150 fJ a read. In deep triode they add little offset.
XNM8 kp   read BLP  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNM9 kn   read BLN  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
* SL return, always on; carries both junction currents, about 0.4 mA at 1.32 V
XNM6 SL   VDD  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.52p  as=2.12p  pd=9.52u ps=14.1u

* ---------------------------------------------------------------------------
* Inverters Inv.0 and Inv.1
* ---------------------------------------------------------------------------
* Strong pull-ups put the trip point high, so the faster A node is read
* early while the feedback still holds the slower one above it.
XPI0 bp   ap   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNI0 bp   ap   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPI1 bn   an   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNI1 bn   an   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Evaluation
* ---------------------------------------------------------------------------
* Crossed: the faster side's inverter pulls the slower side's output low.
* 2 um, as the latch NMOS, for the core offset at the slow corner.
XNM2 cp   bn   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XNM3 cn   bp   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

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
