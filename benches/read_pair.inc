* ---------------------------------------------------------------------------
* read_pair.inc  two opposite reads of the full read path
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* Context 0 holds 1 and context 1 holds 0, and Q starts at 0, so both reads
* toggle Q. Cycles of 10 ns as in the restore sequence.
vdd  vdd  0 {vdd}
vsel0 sel0_in 0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vsel1 sel1_in 0 pwl(0 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
xbs0 sel0  sel0_in  vdd 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd 0 sg13g2_buf_2
xbst start start_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
xdut vdd 0 start sel0 sel1 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
xj0 mp0 mn0 sl mtj_pair bit=1 tmr={tmr}
xj1 mp1 mn1 sl mtj_pair bit=0 tmr={tmr}
xj2 mp2 mn2 sl mtj_pair bit=1
xj3 mp3 mn3 sl mtj_pair bit=0
xj4 mp4 mn4 sl mtj_pair bit=1
xj5 mp5 mn5 sl mtj_pair bit=0
xj6 mp6 mn6 sl mtj_pair bit=1
xj7 mp7 mn7 sl mtj_pair bit=0

* capture flop load on Q, clock held low
xff ffq ffqn 0 q vdd vdd 0 sg13g2_dfrbp_1

.ic v(q)=0 v(qb)={vdd}
* A 20 ps step limit moved the read delay at ss, -40 C, 1.0 V by under
* 1 ps against 5 ps, at a third of the run time.
.tran 5p 68n 0 20p
