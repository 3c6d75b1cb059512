* ---------------------------------------------------------------------------
* sen_timer.spice  current-starved SEN pulse timer
* ---------------------------------------------------------------------------

.subckt sen_timer VDD VSS START SEN

* ---------------------------------------------------------------------------
* Input buffer
* ---------------------------------------------------------------------------
XPI0 stb  START VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNI0 stb  START VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XPI1 st   stb   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNI1 st   stb   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* ---------------------------------------------------------------------------
* Starved chain
* ---------------------------------------------------------------------------
* Five inverting stages, so d5 is delayed START inverted. Starving devices
* are long channels with gates on the rails: no bias branch, no static
* current and no start-up state. Both edges are starved.

XSP1 hp1 VSS   VDD VDD sg13_lv_pmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD1 d1   st    hp1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XND1 d1   st    hn1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSN1 hn1 VDD   VSS VSS sg13_lv_nmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XSP2 hp2 VSS   VDD VDD sg13_lv_pmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD2 d2   d1    hp2 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XND2 d2   d1    hn2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSN2 hn2 VDD   VSS VSS sg13_lv_nmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XSP3 hp3 VSS   VDD VDD sg13_lv_pmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD3 d3   d2    hp3 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XND3 d3   d2    hn3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSN3 hn3 VDD   VSS VSS sg13_lv_nmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XSP4 hp4 VSS   VDD VDD sg13_lv_pmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD4 d4   d3    hp4 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XND4 d4   d3    hn4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSN4 hn4 VDD   VSS VSS sg13_lv_nmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XSP5 hp5 VSS   VDD VDD sg13_lv_pmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD5 d5   d4    hp5 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XND5 d5   d4    hn5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSN5 hn5 VDD   VSS VSS sg13_lv_nmos w=0.3u  l=8u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Pulse former
* ---------------------------------------------------------------------------
* SEN = START and not delayed START
XPF0 senb st   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XPF1 senb d5   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNF0 senb st   nf  VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNF1 nf   d5   VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u

* ---------------------------------------------------------------------------
* SEN driver
* ---------------------------------------------------------------------------
* SEN carries the 8 um foot, four precharge gates and the wire, about 15 fF
XPS0 SEN  senb VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNS0 SEN  senb VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

.ends sen_timer
