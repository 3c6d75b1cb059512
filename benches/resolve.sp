resolve: REDSA resolve time from a 1% junction difference against the SEN width
* ---------------------------------------------------------------------------
* resolve.sp  resolve time from a 1% input and SEN width
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* Both junctions of contexts 0 and 1 are parallel. Context 0 has its BLP
* junction 1% high (reads 1), context 1 its BLN junction (reads 0).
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
.model mtj_bench mtj
xdut vdd 0 start sel0 sel1 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
Nmp0 mp0 sl mtj_bench state=0 scale=1.01
Nmn0 mn0 sl mtj_bench state=0
Nmp1 mp1 sl mtj_bench state=0
Nmn1 mn1 sl mtj_bench state=0 scale=1.01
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
* A 20 ps step limit moved the resolve time at ss, -40 C, 1.0 V by 12 ps
* of 2.44 ns against 5 ps, at under half the run time.
.tran 5p 68n 0 20p
.save v(vdd) v(xdut.sen) v(xdut.outp) v(xdut.outn) v(q)

.control
run
let vsup = v(vdd)[0]
let vmid = 0.5 * vsup
let vlow = 0.1 * vsup

* ---------------------------------------------------------------------------
* Each read: SEN width, time to the first output at 10% of VDD, and way
* ---------------------------------------------------------------------------
* A read that never resolves within SEN is given the whole width, so its
* ratio is 1 and the row fails. Read 1 must take OUTP low and set Q, read 2
* OUTN low and clear Q; a resolved read whose other output falls first, or
* that leaves Q wrong at SEN's fall, is counted in wrong_way.
let sen_ratio = 1e3
let wrong_way = 0
let resolve_1 = 0
let resolve_2 = 0
foreach k 1 2
  let sen_rise = -1
  let sen_fall = -1
  meas tran sen_rise when v(xdut.sen)=$&vmid rise=$k
  meas tran sen_fall when v(xdut.sen)=$&vmid fall=$k
  let p_low = 1
  let n_low = 1
  meas tran p_low when v(xdut.outp)=$&vlow fall=1 td=$&sen_rise
  meas tran n_low when v(xdut.outn)=$&vlow fall=1 td=$&sen_rise
  meas tran q_end find v(q) at=$&sen_fall
  if $k eq 1
    let mine = p_low
    let other = n_low
    let q_right = q_end gt vmid
  else
    let mine = n_low
    let other = p_low
    let q_right = q_end lt vmid
  end
  let first = sen_fall
  let went_right = 1
  if (mine gt sen_rise) & (mine lt first)
    let first = mine
  end
  if (other gt sen_rise) & (other lt first)
    let first = other
    let went_right = 0
  end
  if (first lt sen_fall) & ((went_right eq 0) | (q_right eq 0))
    let wrong_way = wrong_way + 1
  end
  let width = (sen_fall - sen_rise) * 1e9
  let resolve = (first - sen_rise) * 1e9
  let ratio = width / resolve
  echo "read $k: SEN $&width ns, resolved after $&resolve ns, expected way $&went_right, Q right $&q_right"
  if $k eq 1
    let resolve_1 = resolve
  else
    let resolve_2 = resolve
  end
  if ratio lt sen_ratio
    let sen_ratio = ratio
  end
end
let resolve_ns = resolve_1
let resolve_ratio = resolve_1 / resolve_2
if resolve_2 gt resolve_1
  let resolve_ns = resolve_2
  let resolve_ratio = resolve_2 / resolve_1
end
print sen_ratio resolve_ns resolve_ratio wrong_way
.endc
