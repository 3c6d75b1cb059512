* ---------------------------------------------------------------------------
* standin_harrow_sense.spice  behavioural read path with a known band
* ---------------------------------------------------------------------------

* The including deck sets standin_trip and standin_band. Reads are 1 above
* standin_trip + standin_band/2 in x = I(BLN)/I(BLP) - 1, 0 below
* standin_trip - standin_band/2, and both outputs stay at VDD/2 in between.

.subckt harrow_sense VDD VSS START SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ MP0 MP1 MP2 MP3 MP4 MP5 MP6 MP7 MN0 MN1 MN2 MN3 MN4 MN5 MN6 MN7 SL Q QB

* ---------------------------------------------------------------------------
* Bit-line bias and current sense
* ---------------------------------------------------------------------------
Ebias bias VSS VDD VSS 0.25
Rbp   bias blp 1
Rbn   bias bln 1
Vsp   blp  MP0 0
Vsn   bln  MN0 0
Vsl   SL   VSS 0
Bx    x    VSS V = i(Vsn) / (i(Vsp) + 1e-12) - 1

* ---------------------------------------------------------------------------
* SEN and outputs
* ---------------------------------------------------------------------------
xbsen sen START VDD VSS sg13g2_buf_1
Bon   on   VSS V = 1 / (1 + exp(-50 * (v(sen) - 0.5 * v(VDD))))
Bp    pd   VSS V = v(VDD) * (1 - v(on) * (v(x) > {standin_trip + standin_band / 2} ? 1 : (v(x) < {standin_trip - standin_band / 2} ? 0 : 0.5)))
Bn    nd   VSS V = v(VDD) * (1 - v(on) * (v(x) < {standin_trip - standin_band / 2} ? 1 : (v(x) > {standin_trip + standin_band / 2} ? 0 : 0.5)))
Rp    pd   outp 1k
Cp    outp VSS  50f
Rn    nd   outn 1k
Cn    outn VSS  50f

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
xq    Q  outp QB VDD VSS sg13g2_nand2_1
xqb   QB outn Q  VDD VSS sg13g2_nand2_1

.ends harrow_sense
