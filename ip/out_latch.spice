* ---------------------------------------------------------------------------
* out_latch.spice  NAND SR latch holding the read result
* ---------------------------------------------------------------------------

.subckt out_latch VDD VSS OUTP OUTN Q QB

* OUTP low sets Q; both inputs high (precharge) hold. The NMOS stacks keep
* the input threshold near VDD/2, well under the dip of the losing REDSA
* output (about 0.2 V at the slow corner).

* ---------------------------------------------------------------------------
* Q = not (OUTP and QB)
* ---------------------------------------------------------------------------
XPQ0 Q    OUTP VDD VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XPQ1 Q    QB   VDD VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNQ0 Q    OUTP nq  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNQ1 nq   QB   VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* QB = not (OUTN and Q)
* ---------------------------------------------------------------------------
XPB0 QB   OUTN VDD VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XPB1 QB   Q    VDD VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNB0 QB   OUTN nb  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNB1 nb   Q    VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

.ends out_latch
