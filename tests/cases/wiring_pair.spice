* Known-answer cell for the wiring table: one pair whose BLP side couples
* 1.0 fF to read and whose BLN side couples 0.5 fF, and a matched pair.
.subckt pair VDD VSS read BLP BLN OUTP OUTN
X0 BLP read VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X1 BLN read VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
Cw0 BLP read 1.0f
Cw1 BLN read 0.5f
Cw2 OUTP VSS 2e-15
Cw3 OUTN VSS 2.1e-15
Cw4 OUTP read 0.01f
Cw5 OUTN read 0.025f
.ends pair
