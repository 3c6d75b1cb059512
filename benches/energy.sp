energy: energy per read from the IP supply, select change included
* ---------------------------------------------------------------------------
* energy.sp  energy per read from the IP supply pin
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The IP has its own supply source; the kit buffers and the flop sit on
* another. A first read of context 0 (holding 1) reaches the steady state.
* Then context 1 (holding 0) and context 0 again are read, each in four
* 10 ns cycles as in the restore sequence, so Q falls in the first window
* and rises in the second.
vip   vdd_ip   0 {vdd}
vio   vdd_io   0 {vdd}
vsel0 sel0_in  0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0)
vsel1 sel1_in  0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0
+                     90n 0 90.05n {vdd} 100n {vdd} 100.05n 0)
xbs0 sel0  sel0_in  vdd_io 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd_io 0 sg13g2_buf_2
xbst start start_in vdd_io 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
xdut vdd_ip 0 start sel0 sel1 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
xj0 mp0 mn0 sl mtj_pair bit=1
xj1 mp1 mn1 sl mtj_pair bit=0
xj2 mp2 mn2 sl mtj_pair bit=1
xj3 mp3 mn3 sl mtj_pair bit=0
xj4 mp4 mn4 sl mtj_pair bit=1
xj5 mp5 mn5 sl mtj_pair bit=0
xj6 mp6 mn6 sl mtj_pair bit=1
xj7 mp7 mn7 sl mtj_pair bit=0

* capture flop load on Q, clock held low
xff ffq ffqn 0 q vdd_io vdd_io 0 sg13g2_dfrbp_1

.ic v(q)=0 v(qb)={vdd}
* A 20 ps step limit moved the read energy at tt by 0.5 fJ against 5 ps,
* at 60% of the run time.
.tran 5p 120n 0 20p
.save v(q) v(vdd_ip) i(vip)

.control
run
let vsup = v(vdd_ip)[0]

* ---------------------------------------------------------------------------
* Read of a 0, then read of a 1, the worse kept
* ---------------------------------------------------------------------------
* Each read must have moved Q, or its window held no read.
meas tran q_clear when v(q)=0.1 fall=1 td=50n
meas tran q_set   when v(q)=0.6 rise=1 td=90n
meas tran charge_0 integ i(vip) from=40n to=80n
meas tran charge_1 integ i(vip) from=80n to=120n
let read_0_fj = -charge_0 * vsup * 1e15
let read_1_fj = -charge_1 * vsup * 1e15
let read_fj = read_0_fj
if read_1_fj gt read_0_fj
  let read_fj = read_1_fj
end
print read_0_fj read_1_fj read_fj
.endc
