* ---------------------------------------------------------------------------
* sen_timer.spice  current-starved SEN pulse timer
* ---------------------------------------------------------------------------

.subckt sen_timer VDD VSS START SEN

* ---------------------------------------------------------------------------
* Input buffer
* ---------------------------------------------------------------------------
XPI0 stb  START VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNI0 stb  START VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPI1 st   stb   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNI1 st   stb   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Starved chain
* ---------------------------------------------------------------------------
* Three inverting stages, so d3 is delayed START inverted. The starving
* devices are long channels with gates on the rails, so the timer has no
* bias branch, no static current and no start-up state. They sit on the
* output side of the switches, because on the rail side their channel
* charge fed the output past the starving current. The channel acts as a
* distributed RC whose delay grows about as L^1.3 while its charge grows as
* L, so three stages of 2.9 um take less charge than five of 1.3 um. The
* pulse must last three times the REDSA's resolve time from a 1% input,
* and that time is longest at ss, -40 C and 1.0 V, where the chain is not
* at its slowest. The d2 rise through the starving PMOS took 3.6 ns of the
* 5.8 ns pulse there in the delay bench, as the ss sizing table swept at
* L = 2.9 um gives 6.5 uA/um for the PMOS against 39 uA/um for the NMOS at
* VGS = VDS = VDD. On the extracted core the resolve time there grew to
* 2.4 ns, so that PMOS alone is 4.5 um long, which gives about 8.6 ns. At
* ss, 125 C the chain then outlasts START, which ends the pulse at 10 ns.

XPD1 hp1  st    VDD   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSP1 d1    VSS   hp1   VDD sg13_lv_pmos w=0.15u l=2.9u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN1 d1    VDD   hn1   VSS sg13_lv_nmos w=0.15u l=2.9u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND1 hn1  st    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XPD2 hp2  d1   VDD   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSP2 d2    VSS   hp2   VDD sg13_lv_pmos w=0.15u l=4.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN2 d2    VDD   hn2   VSS sg13_lv_nmos w=0.15u l=2.9u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND2 hn2  d1   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XPD3 hp3  d2   VDD   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSP3 d3    VSS   hp3   VDD sg13_lv_pmos w=0.15u l=2.9u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN3 d3    VDD   hn3   VSS sg13_lv_nmos w=0.15u l=2.9u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND3 hn3  d2   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Edge restore
* ---------------------------------------------------------------------------
* plain inverters square up the slow chain output for the pulse former
XPR0 d4   d3   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNR0 d4   d3   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPR1 d5   d4   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNR1 d5   d4   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Pulse former
* ---------------------------------------------------------------------------
* SEN = START and not delayed START
XPF0 senb st   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XPF1 senb d5   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XNF0 senb st   nf  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XNF1 nf   d5   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* ---------------------------------------------------------------------------
* SEN driver
* ---------------------------------------------------------------------------
* SEN carries the gate to read, the REDSA's precharge gates and the wire.
* The ss table gives 94 uA/um for the PMOS and 170 uA/um for the NMOS at
* VGS = VDS = VDD. At 3 um a copy of the delay bench at ss, -40 C, 1.0 V
* on the extracted core sees SEN rise from 10% to 90% in 185 ps, against
* 243 ps at 2 um, and read follow 70 ps after SEN instead of 79 ps. That
* pays for the REDSA's clamp-side precharge.
XPS0 SEN  senb VDD VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNS0 SEN  senb VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends sen_timer
