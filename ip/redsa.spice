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
* Precharge
* ---------------------------------------------------------------------------
* small on the outputs, which see only the latch
XPM2 OUTP SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPM3 OUTN SEN  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* A nodes also charge the bit lines through the clamps after wake-up
XPM6 ap   SEN  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPM7 an   SEN  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Discharge branches
* ---------------------------------------------------------------------------
* Clamp gates sit at VDD, never at SEN, so that the bit lines precharge with
* the A nodes and no charge sharing pulls both A nodes down at SEN rise.
* Long and wide: their threshold mismatch maps onto the junction current.
XNM4 ap   VDD  BLP  VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNM5 an   VDD  BLN  VSS sg13_lv_nmos w=4u   l=0.5u  ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
* foot carries both junction currents, about 0.4 mA at 1.32 V
XNM6 SL   SEN  VSS  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.52p  as=2.12p  pd=9.52u ps=14.1u

* ---------------------------------------------------------------------------
* Inverters Inv.0 and Inv.1
* ---------------------------------------------------------------------------
* Strong pull-ups put the trip point high, so the faster A node is read
* early while the feedback still holds the slower one above it. Four times
* the area bought little offset for 47 fJ a read, so they stay small.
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
* Feedback PM4 and PM5
* ---------------------------------------------------------------------------
* A falling C node lets the other side's C charge hold up its own A node.
XPM4 ap   cp   cn   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPM5 an   cn   cp   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u

.ends redsa
