done_sweep: done edges of one read near the trip point
* ---------------------------------------------------------------------------
* done_sweep.sp  done edges of a read near the trip point
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param d=0
.param blp_scale={d}

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* Context 0 has both junctions parallel and its BLP junction scaled by
* 1 + d, one read. done must rise once and stay high until SEN falls.
vdd  vdd  0 {vdd}
vsel0 sel0_in 0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
xbs0 sel0  sel0_in  vdd 0 sg13g2_buf_2
xbst start start_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
.model mtj_bench mtj
xdut vdd 0 start sel0 0 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
Nmp0 mp0 sl mtj_bench state=0 scale={1 + blp_scale}
Nmn0 mn0 sl mtj_bench state=0
Nmp1 mp1 sl mtj_bench state=0
Nmn1 mn1 sl mtj_bench state=1
Nmp2 mp2 sl mtj_bench state=1
Nmn2 mn2 sl mtj_bench state=0
Nmp3 mp3 sl mtj_bench state=0
Nmn3 mn3 sl mtj_bench state=1
Nmp4 mp4 sl mtj_bench state=1
Nmn4 mn4 sl mtj_bench state=0
Nmp5 mp5 sl mtj_bench state=0
Nmn5 mn5 sl mtj_bench state=1
Nmp6 mp6 sl mtj_bench state=1
Nmn6 mn6 sl mtj_bench state=0
Nmp7 mp7 sl mtj_bench state=0
Nmn7 mn7 sl mtj_bench state=1

* capture flop load on Q, clock held low
xff ffq ffqn 0 q vdd vdd 0 sg13g2_dfrbp_1

.ic v(q)=0 v(qb)={vdd} v(xdut.blp)=0 v(xdut.bln)=0 v(sl)=0
.tran 5p 40n 0 20p
.save v(vdd) v(xdut.sen) v(xdut.outp) v(xdut.outn) v(xdut.xsa.done) v(q)

.control
run
let vsup = v(vdd)[0]
let vmid = 0.5 * vsup

* ---------------------------------------------------------------------------
* Rising edges of done while SEN is high, and the bit read
* ---------------------------------------------------------------------------
meas tran sen_rise when v(xdut.sen)=$&vmid rise=1
meas tran sen_fall when v(xdut.sen)=$&vmid fall=1
let done_edges = 0
foreach k 1 2 3 4
  let edge = 0
  meas tran edge when v(xdut.xsa.done)=$&vmid rise=$k
  if (edge gt sen_rise) & (edge lt sen_fall)
    let done_edges = done_edges + 1
  end
end
meas tran q_end find v(q) at=39n
meas tran outp_end find v(xdut.outp) at=$&sen_fall
meas tran outn_end find v(xdut.outn) at=$&sen_fall
let bit = q_end gt vmid
let resolved = (abs(outp_end - outn_end) gt (0.8 * vsup))
print done_edges bit resolved
.endc
