read_current: peak current of the parallel junction in a read
* ---------------------------------------------------------------------------
* read_current.sp  parallel-junction current of two reads
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.32

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The reads of the delay bench: context 0 holds 1 and context 1 holds 0.
vdd    vdd      0 {vdd}
vsel0  sel0_in  0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vsel1  sel1_in  0 pwl(0 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
xbs0 sel0  sel0_in  vdd 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd 0 sg13g2_buf_2
xbst start start_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
xdut vdd 0 start sel0 sel1 0 0 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense

* Oxide 3% thin on both junctions of each read pair. The zero-volt sources
* sit between the IP's pins and the bench junctions, outside the IP, and
* carry the parallel junction's current (MN0 for the stored 1, MP1 for the
* stored 0), positive into the junction top.
xj0 mp0   mn0_j sl mtj_pair bit=1 dtox=-0.03
xj1 mp1_j mn1   sl mtj_pair bit=0 dtox=-0.03
vprobe1 mn0 mn0_j 0
vprobe2 mp1 mp1_j 0
xj2 mp2 mn2 sl mtj_pair bit=1
xj3 mp3 mn3 sl mtj_pair bit=0
xj4 mp4 mn4 sl mtj_pair bit=1
xj5 mp5 mn5 sl mtj_pair bit=0
xj6 mp6 mn6 sl mtj_pair bit=1
xj7 mp7 mn7 sl mtj_pair bit=0

* capture flop load on Q, clock held low
xff ffq ffqn 0 q vdd vdd 0 sg13g2_dfrbp_1

.ic v(q)=0 v(qb)={vdd}
.tran 5p 68n 0 20p
.save v(q) v(vdd) v(xdut.sen) v(mn0) v(mp1) v(sl) i(vprobe1) i(vprobe2)

.control
run
let vdd_half = v(vdd)[0] / 2

* ---------------------------------------------------------------------------
* Each read
* ---------------------------------------------------------------------------
* The window runs from SEN rise to 2 ns after SEN falls. The duration is
* the time from the first rise of the current through half its peak to its
* last fall through it in that window.
let vj_1 = v(mn0) - v(sl)
let vj_2 = v(mp1) - v(sl)
foreach k 1 2
  let sen_up = -1
  let sen_down = -1
  meas tran sen_up   when v(xdut.sen)=$&vdd_half rise=$k
  meas tran sen_down when v(xdut.sen)=$&vdd_half fall=$k
  let window_end = sen_down + 2n
  let peak = -1
  meas tran peak max i(vprobe$k) from=$&sen_up to=$&window_end
  let half = peak / 2
  let up = 1
  let down = -1
  meas tran up   when i(vprobe$k)=$&half rise=1 from=$&sen_up to=$&window_end
  meas tran down when i(vprobe$k)=$&half fall=last from=$&sen_up to=$&window_end
  let vj = -1
  meas tran vj max vj_$k from=$&sen_up to=$&window_end
  let ipk_ua_$k = peak * 1e6
  let vj_mv_$k = vj * 1e3
  let thalf_ns_$k = (down - up) * 1e9
  let sen_ns_$k = (sen_down - sen_up) * 1e9
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let ipk_ua = ipk_ua_1
let thalf_ns = thalf_ns_1
if ipk_ua_2 > ipk_ua_1
  let ipk_ua = ipk_ua_2
  let thalf_ns = thalf_ns_2
end
print ipk_ua_1 thalf_ns_1 sen_ns_1 vj_mv_1
print ipk_ua_2 thalf_ns_2 sen_ns_2 vj_mv_2
print ipk_ua thalf_ns
.endc
