sen_cut: a 1% read whose SEN is cut short by START
* ---------------------------------------------------------------------------
* sen_cut.sp  undecided read at SEN's fall
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param width=1.25n

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* Context 0 has both junctions parallel and its BLP junction 1% high, so it
* reads 1 slowly. START lasts less than the chain, so SEN follows it and
* falls before the read has decided. Q starts at 0. A full read of
* context 1, a stored 0, follows 30 ns later and must clear Q.
vdd  vdd  0 {vdd}
vsel0 sel0_in 0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vsel1 sel1_in 0 pwl(0 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} {20.05n + width} {vdd} {20.1n + width} 0
+ 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
xbs0 sel0  sel0_in  vdd 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd 0 sg13g2_buf_2
xbst start start_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
.model mtj_bench mtj
xdut vdd 0 start sel0 sel1 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
Nmp0 mp0 sl mtj_bench state=0 scale=1.01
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
.tran 5p 70n 0 20p
.save v(vdd) v(xdut.sen) v(xdut.outp) v(xdut.outn) v(q)

.control
run
let vsup = v(vdd)[0]
let vmid = 0.5 * vsup
let vhigh = 0.9 * vsup

* ---------------------------------------------------------------------------
* State at SEN's fall, the last move of Q, and the outputs' recovery
* ---------------------------------------------------------------------------
meas tran sen_rise when v(xdut.sen)=$&vmid rise=1
meas tran sen_fall when v(xdut.sen)=$&vmid fall=1
meas tran outp_at_fall find v(xdut.outp) at=$&sen_fall
meas tran outn_at_fall find v(xdut.outn) at=$&sen_fall
meas tran q_final find v(q) at=39n
let q_last = sen_fall
meas tran q_last when v(q)=$&vmid cross=last to=40n
let q_after_fall_ns = (q_last - sen_fall) * 1e9
let p_back = sen_fall
let n_back = sen_fall
meas tran p_back when v(xdut.outp)=$&vhigh rise=last to=40n
meas tran n_back when v(xdut.outn)=$&vhigh rise=last to=40n
let back = p_back
if n_back gt p_back
  let back = n_back
end
let sen_width_ns = (sen_fall - sen_rise) * 1e9
let outputs_back_ns = (back - sen_fall) * 1e9
print sen_width_ns outp_at_fall outn_at_fall q_final q_after_fall_ns outputs_back_ns

* ---------------------------------------------------------------------------
* Next read
* ---------------------------------------------------------------------------
meas tran sen_next_fall when v(xdut.sen)=$&vmid fall=2
meas tran outp_next find v(xdut.outp) at=$&sen_next_fall
meas tran outn_next find v(xdut.outn) at=$&sen_next_fall
meas tran q_next find v(q) at=69n
let next_resolved = (outn_next lt 0.1 * vsup) & (outp_next gt vhigh)
let next_right = next_resolved & (q_next lt vmid)
print outp_next outn_next q_next next_right
.endc
