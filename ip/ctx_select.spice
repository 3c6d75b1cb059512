* ---------------------------------------------------------------------------
* ctx_select.spice  eight-way transmission-gate context select
* ---------------------------------------------------------------------------

.subckt ctx_select VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 BLP BLN
+ MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7

* Each context has its own inverter pair, so the IP's own supply drives
* every gate. Transmission gates: 2 um NMOS sets the series offset share
* (about 4% of R_P at the slow corner), 1 um PMOS helps near VDD.

* ---------------------------------------------------------------------------
* Context 0
* ---------------------------------------------------------------------------
XPB0 selb0 SEL0  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB0 selb0 SEL0  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS0 sel0  selb0 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS0 sel0  selb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP0 BLP   sel0  MP0 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP0 BLP   selb0 MP0 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN0 BLN   sel0  MN0 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN0 BLN   selb0 MN0 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 1
* ---------------------------------------------------------------------------
XPB1 selb1 SEL1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB1 selb1 SEL1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS1 sel1  selb1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS1 sel1  selb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP1 BLP   sel1  MP1 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP1 BLP   selb1 MP1 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN1 BLN   sel1  MN1 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN1 BLN   selb1 MN1 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 2
* ---------------------------------------------------------------------------
XPB2 selb2 SEL2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB2 selb2 SEL2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS2 sel2  selb2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS2 sel2  selb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP2 BLP   sel2  MP2 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP2 BLP   selb2 MP2 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN2 BLN   sel2  MN2 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN2 BLN   selb2 MN2 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 3
* ---------------------------------------------------------------------------
XPB3 selb3 SEL3  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB3 selb3 SEL3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS3 sel3  selb3 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS3 sel3  selb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP3 BLP   sel3  MP3 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP3 BLP   selb3 MP3 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN3 BLN   sel3  MN3 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN3 BLN   selb3 MN3 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 4
* ---------------------------------------------------------------------------
XPB4 selb4 SEL4  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB4 selb4 SEL4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS4 sel4  selb4 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS4 sel4  selb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP4 BLP   sel4  MP4 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP4 BLP   selb4 MP4 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN4 BLN   sel4  MN4 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN4 BLN   selb4 MN4 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 5
* ---------------------------------------------------------------------------
XPB5 selb5 SEL5  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB5 selb5 SEL5  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS5 sel5  selb5 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS5 sel5  selb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP5 BLP   sel5  MP5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP5 BLP   selb5 MP5 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN5 BLN   sel5  MN5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN5 BLN   selb5 MN5 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 6
* ---------------------------------------------------------------------------
XPB6 selb6 SEL6  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB6 selb6 SEL6  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS6 sel6  selb6 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS6 sel6  selb6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP6 BLP   sel6  MP6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP6 BLP   selb6 MP6 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN6 BLN   sel6  MN6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN6 BLN   selb6 MN6 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Context 7
* ---------------------------------------------------------------------------
XPB7 selb7 SEL7  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB7 selb7 SEL7  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS7 sel7  selb7 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS7 sel7  selb7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP7 BLP   sel7  MP7 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP7 BLP   selb7 MP7 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN7 BLN   sel7  MN7 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN7 BLN   selb7 MN7 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends ctx_select
