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
* Five inverting stages, so d5 is delayed START inverted. The starving
* devices are long channels with gates on the rails, so the timer has no
* bias branch, no static current and no start-up state. They sit on the
* output side of the switches, because on the rail side their channel
* charge fed the output past the starving current. At 1.3 um the channel
* acts as a distributed RC, and the width tracks the supply far better
* than with a short device (1.7 to 5.5 ns over the corners and both ends
* of supply and temperature). Its width hardly sets the delay, so it is
* kept at the minimum to save charge.

XPD1 hp1  st    VDD   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSP1 d1    VSS   hp1   VDD sg13_lv_pmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN1 d1    VDD   hn1   VSS sg13_lv_nmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND1 hn1  st    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XPD2 hp2  d1    VDD   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSP2 d2    VSS   hp2   VDD sg13_lv_pmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN2 d2    VDD   hn2   VSS sg13_lv_nmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND2 hn2  d1    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XPD3 hp3  d2    VDD   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSP3 d3    VSS   hp3   VDD sg13_lv_pmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN3 d3    VDD   hn3   VSS sg13_lv_nmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND3 hn3  d2    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XPD4 hp4  d3    VDD   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSP4 d4    VSS   hp4   VDD sg13_lv_pmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN4 d4    VDD   hn4   VSS sg13_lv_nmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND4 hn4  d3    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XPD5 hp5  d4    VDD   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSP5 d5    VSS   hp5   VDD sg13_lv_pmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN5 d5    VDD   hn5   VSS sg13_lv_nmos w=0.15u l=1.3u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND5 hn5  d4    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Edge restore
* ---------------------------------------------------------------------------
* plain inverters square up the slow chain output for the pulse former
XPR0 d6   d5   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XNR0 d6   d5   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPR1 d7   d6   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNR1 d7   d6   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* ---------------------------------------------------------------------------
* Pulse former
* ---------------------------------------------------------------------------
* SEN = START and not delayed START
XPF0 senb st   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XPF1 senb d7   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNF0 senb st   nf  VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
XNF1 nf   d7   VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u

* ---------------------------------------------------------------------------
* SEN driver
* ---------------------------------------------------------------------------
* SEN carries the 8 um foot, four precharge gates and the wire, about 15 fF
XPS0 SEN  senb VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XNS0 SEN  senb VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

.ends sen_timer
