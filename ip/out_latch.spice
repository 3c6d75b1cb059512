* ---------------------------------------------------------------------------
* out_latch.spice  static latch holding the read result
* ---------------------------------------------------------------------------

.subckt out_latch VDD VSS OUTP OUTN Q QB

* OUTP low sets Q and OUTN low clears it; both high (precharge) hold. Each
* REDSA output sees one inverter gate and one PMOS gate, the same on both
* sides whatever the latch holds. On the gates of a NAND latch the side
* whose stack conducted carried about 2 fF more, and each read leant
* towards the last result by about 1.5% of R_P.

* ---------------------------------------------------------------------------
* Input inverters
* ---------------------------------------------------------------------------
* The NMOS keeps the threshold under half of VDD, below the dip of the
* losing output. The PMOS sets how fast Q falls after OUTN. The sizing
* tables at VDS = VDD/2 put the threshold at 0.49 V at ss, -40 C, 1.0 V.
* From a 1% input the resolve bench at that corner takes the losing output
* down to 0.53 to 0.55 V, only 40 to 50 mV above it, so both devices were
* doubled from 0.6 and 0.5 um together, which keeps the threshold. That
* took 25 ps off the extracted read at ss, -40 C, 1.0 V.
XPS  set_in   OUTP VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNS  set_in   OUTP VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPR  reset_in OUTN VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNR  reset_in OUTN VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* Set and reset drivers
* ---------------------------------------------------------------------------
* A low output pulls its own side up directly and the other side down
* through its inverter, so Q rises one gate after OUTP falls. At 1.5 um
* and VGS = VDS = VDD the ss table gives 141 uA for the PMOS and 255 uA for
* the NMOS, six times the keeper NMOS and fifty times the keeper PMOS at
* the same point.
XPQ  Q        OUTP     VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNQ  Q        reset_in VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XPB  QB       OUTN     VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNB  QB       set_in   VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u

* ---------------------------------------------------------------------------
* Keeper
* ---------------------------------------------------------------------------
* long channels so that every driver overpowers it at every corner
XPKQ Q        QB       VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKQ Q        QB       VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKB QB       Q        VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKB QB       Q        VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends out_latch
