energy_split: read energy by block and by phase
* ---------------------------------------------------------------------------
* energy_split.sp  read energy by block and by phase
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The leaves are wired as in harrow_sense, each on a supply of its own, with
* the same estimated wire loads. The cycles are those of the energy bench.
vsa    vdd_sa  0 {vdd}
vsel   vdd_sel 0 {vdd}
vtim   vdd_tim 0 {vdd}
vlat   vdd_lat 0 {vdd}
vio    vdd_io  0 {vdd}
vsel0  sel0_in  0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0)
vsel1  sel1_in  0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0
+                      90n 0 90.05n {vdd} 100n {vdd} 100.05n 0)
xbs0 sel0  sel0_in  vdd_io 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd_io 0 sg13g2_buf_2
xbst start start_in vdd_io 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Leaves and junctions
* ---------------------------------------------------------------------------
xsel vdd_sel 0 sel0 sel1 0 0 0 0 0 0 blp bln
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 ctx_select
xsa  vdd_sa  0 sen blp bln sl outp outn redsa
xtim vdd_tim 0 start sen sen_timer
xlat vdd_lat 0 outp outn q qb out_latch
xwblp blp  0 cparasitic c=2f
xwbln bln  0 cparasitic c=2f
xwsl  sl   0 cparasitic c=10f
xwsen sen  0 cparasitic c=5f
xwop  outp 0 cparasitic c=1f
xwon  outn 0 cparasitic c=1f
xwq   q    0 cparasitic c=5f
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
.tran 5p 120n
.save v(sen) v(q) i(vsa) i(vsel) i(vtim) i(vlat) v(vdd_sa)

.control
run
let vsup = v(vdd_sa)[0]
let vmid = 0.5 * vsup
let scale = -vsup * 1e15

* ---------------------------------------------------------------------------
* Blocks and phases of each read
* ---------------------------------------------------------------------------
* select and precharge (window start to SEN), decision (SEN to Q 50%), end
* of read (Q 50% to SEN fall), recharge (SEN fall to window end). Read 0 is
* the window from 40 ns, read 1 the window from 80 ns.
foreach read 0 1
  let start = 40n + 40n * $read
  let stop = start + 40n
  let edge = $read + 2
  meas tran t_sen_{$read} when v(sen)=$&vmid rise=$&edge
  meas tran t_off_{$read} when v(sen)=$&vmid fall=$&edge
  if $read eq 0
    meas tran t_q_{$read} when v(q)=$&vmid fall=1 td=$&start
  else
    meas tran t_q_{$read} when v(q)=$&vmid rise=1 td=$&start
  end
  let t_sen = t_sen_{$read}
  let t_q = t_q_{$read}
  let t_off = t_off_{$read}
  foreach block sa sel tim lat
    meas tran q_{$block}_{$read}       integ i(v$block) from=$&start to=$&stop
    meas tran q_{$block}_{$read}_pre   integ i(v$block) from=$&start to=$&t_sen
    meas tran q_{$block}_{$read}_dec   integ i(v$block) from=$&t_sen to=$&t_q
    meas tran q_{$block}_{$read}_end   integ i(v$block) from=$&t_q to=$&t_off
    meas tran q_{$block}_{$read}_rech  integ i(v$block) from=$&t_off to=$&stop
  end
end
let redsa_0_fj      = q_sa_0 * scale
let ctx_select_0_fj = q_sel_0 * scale
let sen_timer_0_fj  = q_tim_0 * scale
let out_latch_0_fj  = q_lat_0 * scale
let total_0_fj = redsa_0_fj + ctx_select_0_fj + sen_timer_0_fj + out_latch_0_fj
let redsa_1_fj      = q_sa_1 * scale
let ctx_select_1_fj = q_sel_1 * scale
let sen_timer_1_fj  = q_tim_1 * scale
let out_latch_1_fj  = q_lat_1 * scale
let total_1_fj = redsa_1_fj + ctx_select_1_fj + sen_timer_1_fj + out_latch_1_fj
let total_fj = total_0_fj
if total_1_fj gt total_0_fj
  let total_fj = total_1_fj
end
print total_0_fj redsa_0_fj ctx_select_0_fj sen_timer_0_fj out_latch_0_fj
print total_1_fj redsa_1_fj ctx_select_1_fj sen_timer_1_fj out_latch_1_fj
print total_fj
.endc
