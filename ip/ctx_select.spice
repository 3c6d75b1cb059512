* ---------------------------------------------------------------------------
* ctx_select.spice  eight-way transmission-gate context select
* ---------------------------------------------------------------------------

.subckt ctx_select VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 BLP BLN
+ MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7

* Each context has its own inverter pair, so the IP's own supply drives
* every gate. Transmission gates: 2 um NMOS sets the series offset share
* (about 4% of R_P at the slow corner). The bit lines stay under about
* 0.5 V in a read, where the PMOS hardly conducts, so it is 0.5 um to keep
* junction charge off the bit lines and the junction tops. When the REDSA
* releases its A nodes in the delay bench at ss, -40 C, 1.0 V, the selected
* NMOS drop 47 and 56 mV, 1.6 kOhm at 30 uA and 1.3 kOhm at 44 uA, and the
* PMOS carry nothing. At ff, 125 C, 1.32 V the bit lines reach 0.57 V and
* each PMOS carries about 2 uA beside 82 and 106 uA in the NMOS.

* ---------------------------------------------------------------------------
* Context 0
* ---------------------------------------------------------------------------
XPB0 gateb0 SEL0   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB0 gateb0 SEL0   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS0 gate0  gateb0 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS0 gate0  gateb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP0 BLP    gate0  MP0 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP0 BLP    gateb0 MP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN0 BLN    gate0  MN0 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN0 BLN    gateb0 MN0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 1
* ---------------------------------------------------------------------------
XPB1 gateb1 SEL1   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB1 gateb1 SEL1   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS1 gate1  gateb1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS1 gate1  gateb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP1 BLP    gate1  MP1 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP1 BLP    gateb1 MP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN1 BLN    gate1  MN1 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN1 BLN    gateb1 MN1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 2
* ---------------------------------------------------------------------------
XPB2 gateb2 SEL2   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB2 gateb2 SEL2   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS2 gate2  gateb2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS2 gate2  gateb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP2 BLP    gate2  MP2 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP2 BLP    gateb2 MP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN2 BLN    gate2  MN2 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN2 BLN    gateb2 MN2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 3
* ---------------------------------------------------------------------------
XPB3 gateb3 SEL3   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB3 gateb3 SEL3   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS3 gate3  gateb3 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS3 gate3  gateb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP3 BLP    gate3  MP3 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP3 BLP    gateb3 MP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN3 BLN    gate3  MN3 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN3 BLN    gateb3 MN3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 4
* ---------------------------------------------------------------------------
XPB4 gateb4 SEL4   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB4 gateb4 SEL4   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS4 gate4  gateb4 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS4 gate4  gateb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP4 BLP    gate4  MP4 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP4 BLP    gateb4 MP4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN4 BLN    gate4  MN4 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN4 BLN    gateb4 MN4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 5
* ---------------------------------------------------------------------------
XPB5 gateb5 SEL5   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB5 gateb5 SEL5   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS5 gate5  gateb5 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS5 gate5  gateb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP5 BLP    gate5  MP5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP5 BLP    gateb5 MP5 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN5 BLN    gate5  MN5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN5 BLN    gateb5 MN5 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 6
* ---------------------------------------------------------------------------
XPB6 gateb6 SEL6   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB6 gateb6 SEL6   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS6 gate6  gateb6 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS6 gate6  gateb6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP6 BLP    gate6  MP6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP6 BLP    gateb6 MP6 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN6 BLN    gate6  MN6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN6 BLN    gateb6 MN6 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Context 7
* ---------------------------------------------------------------------------
XPB7 gateb7 SEL7   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB7 gateb7 SEL7   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPS7 gate7  gateb7 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNS7 gate7  gateb7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP7 BLP    gate7  MP7 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPP7 BLP    gateb7 MP7 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNN7 BLN    gate7  MN7 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPN7 BLN    gateb7 MN7 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends ctx_select
