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
* the same estimated wire loads. The cycle is that of the energy bench.
vsa    vdd_sa  0 {vdd}
vsel   vdd_sel 0 {vdd}
vtim   vdd_tim 0 {vdd}
vlat   vdd_lat 0 {vdd}
vio    vdd_io  0 {vdd}
vsel0  sel0_in  0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vsel1  sel1_in  0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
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
xwblp blp  0 cparasitic c=8f
xwbln bln  0 cparasitic c=8f
xwsl  sl   0 cparasitic c=10f
xwsen sen  0 cparasitic c=5f
xwop  outp 0 cparasitic c=1f
xwon  outn 0 cparasitic c=1f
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
.tran 5p 80n
.save v(sen) v(q) i(vsa) i(vsel) i(vtim) i(vlat) v(vdd_sa)

.control
run
let vsup = v(vdd_sa)[0]
let vmid = 0.5 * vsup

* ---------------------------------------------------------------------------
* Phases of the measured read
* ---------------------------------------------------------------------------
* select and precharge (40 ns to SEN), decision (SEN to Q 50%), end of
* read (Q 50% to SEN fall), recharge (SEN fall to 80 ns)
meas tran t_sen  when v(sen)=$&vmid rise=2
meas tran t_q    when v(q)=$&vmid fall=1 td=50n
meas tran t_off  when v(sen)=$&vmid fall=2
foreach block sa sel tim lat
  meas tran q_{$block}       integ i(v$block) from=40n to=80n
  meas tran q_{$block}_pre   integ i(v$block) from=40n to=$&t_sen
  meas tran q_{$block}_dec   integ i(v$block) from=$&t_sen to=$&t_q
  meas tran q_{$block}_end   integ i(v$block) from=$&t_q to=$&t_off
  meas tran q_{$block}_rech  integ i(v$block) from=$&t_off to=80n
end
let scale = -vsup * 1e15
let redsa_fj      = q_sa * scale
let ctx_select_fj = q_sel * scale
let sen_timer_fj  = q_tim * scale
let out_latch_fj  = q_lat * scale
let total_fj = redsa_fj + ctx_select_fj + sen_timer_fj + out_latch_fj
let precharge_fj = (q_sa_pre + q_sel_pre + q_tim_pre + q_lat_pre) * scale
let decision_fj  = (q_sa_dec + q_sel_dec + q_tim_dec + q_lat_dec) * scale
let end_fj       = (q_sa_end + q_sel_end + q_tim_end + q_lat_end) * scale
let recharge_fj  = (q_sa_rech + q_sel_rech + q_tim_rech + q_lat_rech) * scale
print total_fj redsa_fj ctx_select_fj sen_timer_fj out_latch_fj
print precharge_fj decision_fj end_fj recharge_fj
.endc
