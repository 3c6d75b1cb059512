standby: idle supply current with SEN low and no context selected
* ---------------------------------------------------------------------------
* standby.sp  idle supply current, SEN low, no context selected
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
* Idle current is taken from a transient, never from an operating point,
* which can fail over to a transient and leave the latch metastable. The
* inputs are held low by kit buffers and the latch starts from a known
* state.
vip   vdd_ip   0 {vdd}
vio   vdd_io   0 {vdd}
vlow  low_in   0 0
xbs0 sel0  low_in vdd_io 0 sg13g2_buf_2
xbs1 sel1  low_in vdd_io 0 sg13g2_buf_2
xbs2 sel2  low_in vdd_io 0 sg13g2_buf_2
xbs3 sel3  low_in vdd_io 0 sg13g2_buf_2
xbs4 sel4  low_in vdd_io 0 sg13g2_buf_2
xbs5 sel5  low_in vdd_io 0 sg13g2_buf_2
xbs6 sel6  low_in vdd_io 0 sg13g2_buf_2
xbs7 sel7  low_in vdd_io 0 sg13g2_buf_2
xbst start low_in vdd_io 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
xdut vdd_ip 0 start sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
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
.tran 20p 300n
.save v(vdd_ip) i(vip) v(xdut.blp) v(sl)

.control
run
meas tran iavg avg i(vip) from=200n to=300n
meas tran iearly avg i(vip) from=100n to=200n
let idd_ua = -iavg * 1e6
let idd_early_ua = -iearly * 1e6
print idd_ua idd_early_ua
meas tran blp_end find v(xdut.blp) at=300n
meas tran sl_end find v(sl) at=300n
.endc
