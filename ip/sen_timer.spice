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
* Starved stage
* ---------------------------------------------------------------------------
* Only the rise of d1 after START rises is starved, through one long PMOS
* on the output side of its switch, whose gate is on VSS, so the timer has
* no bias branch, no static current and no start-up state. The reset after
* START falls runs through a minimum NMOS. A long device on the reset side
* would add its channel charge to d1 on every read. The delay comes from the
* channel acting as a distributed RC, which grows about as L squared while
* its charge grows as L, and a PMOS gives about three times the delay of an
* NMOS of the same length, so one long PMOS costs the least charge.
XPD1 hp1  stb   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSP1 d1   VSS   hp1  VDD sg13_lv_pmos w=0.15u l=12u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND1 d1   stb   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Squaring inverter
* ---------------------------------------------------------------------------
* The long NMOS limits the crowbar current while d1 rises slowly through
* its threshold and adds to the delay. The reset edge of d2 goes through
* the minimum PMOS.
XPQ0 d2   d1   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNQ0 d2   d1   VSS VSS sg13_lv_nmos w=0.15u l=2u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Pulse former
* ---------------------------------------------------------------------------
* SEN = START and not delayed START
XPF0 senb st   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XPF1 senb d2   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XNF0 senb st   nf  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XNF1 nf   d2   VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* ---------------------------------------------------------------------------
* SEN driver
* ---------------------------------------------------------------------------
* SEN carries the output and C-node precharge gates, the transmission gate
* to read and the wire, and through the gate the read switches.
XPS0 SEN  senb VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNS0 SEN  senb VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends sen_timer
