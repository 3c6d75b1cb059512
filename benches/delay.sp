delay: read delay from SEN to Q, both polarities, first and next read
* ---------------------------------------------------------------------------
* delay.sp  read delay from SEN to Q, both polarities
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* Junctions at TMR 100%
.param tmr=1.0
.include read_pair.inc

* ---------------------------------------------------------------------------
* Second read path, the data swapped
* ---------------------------------------------------------------------------
* The first read of each path starts from the DC state, which a standby
* with the supply on leaves. With context 0 holding 0 and Q at 1 here,
* both polarities are timed from that state and 30 ns after another read.
xbs0_sw  sel0_sw  sel0_in  vdd 0 sg13g2_buf_2
xbs1_sw  sel1_sw  sel1_in  vdd 0 sg13g2_buf_2
xbst_sw  start_sw start_in vdd 0 sg13g2_buf_2
xdut_sw vdd 0 start_sw sel0_sw sel1_sw 0 0 0 0 0 0
+ mp0_sw mp1_sw mp2_sw mp3_sw mp4_sw mp5_sw mp6_sw mp7_sw
+ mn0_sw mn1_sw mn2_sw mn3_sw mn4_sw mn5_sw mn6_sw mn7_sw sl_sw q_sw qb_sw harrow_sense
xj0_sw mp0_sw mn0_sw sl_sw mtj_pair bit=0 tmr={tmr}
xj1_sw mp1_sw mn1_sw sl_sw mtj_pair bit=1 tmr={tmr}
xj2_sw mp2_sw mn2_sw sl_sw mtj_pair bit=0
xj3_sw mp3_sw mn3_sw sl_sw mtj_pair bit=1
xj4_sw mp4_sw mn4_sw sl_sw mtj_pair bit=0
xj5_sw mp5_sw mn5_sw sl_sw mtj_pair bit=1
xj6_sw mp6_sw mn6_sw sl_sw mtj_pair bit=0
xj7_sw mp7_sw mn7_sw sl_sw mtj_pair bit=1
xff_sw ffq_sw ffqn_sw 0 q_sw vdd vdd 0 sg13g2_dfrbp_1
.ic v(q_sw)={vdd} v(qb_sw)=0

.save v(q) v(q_sw) v(vdd) v(xdut.sen) v(xdut_sw.sen) v(xdut.blp) v(xdut.bln) v(sl) v(mp0)
+ v(xdut.xsa.ap) v(xdut.xsa.an) v(xdut.xsa.bn) v(xdut.outp) v(xdut.outn)

.control
run
let vdd_half = v(vdd)[0] / 2

* Reads: a 1 and then a 0, and on the swapped path a 0 and then a 1
meas tran sen_1  when v(xdut.sen)=$&vdd_half rise=1
meas tran q_1    when v(q)=$&vdd_half rise=1
meas tran sen_2  when v(xdut.sen)=$&vdd_half rise=2
meas tran q_2    when v(q)=$&vdd_half fall=1
meas tran sen_1_end when v(xdut.sen)=$&vdd_half fall=1
meas tran sen_sw_1 when v(xdut_sw.sen)=$&vdd_half rise=1
meas tran q_sw_1   when v(q_sw)=$&vdd_half fall=1
meas tran sen_sw_2 when v(xdut_sw.sen)=$&vdd_half rise=2
meas tran q_sw_2   when v(q_sw)=$&vdd_half rise=1
let sen_width_ns = (sen_1_end - sen_1) * 1e9
let rise_first_ns = (q_1 - sen_1) * 1e9
let fall_next_ns  = (q_2 - sen_2) * 1e9
let fall_first_ns = (q_sw_1 - sen_sw_1) * 1e9
let rise_next_ns  = (q_sw_2 - sen_sw_2) * 1e9
print rise_first_ns rise_next_ns fall_first_ns fall_next_ns

* Worst of each polarity, and of both
let rise_ns = rise_first_ns
if rise_next_ns > rise_ns
  let rise_ns = rise_next_ns
end
let fall_ns = fall_first_ns
if fall_next_ns > fall_ns
  let fall_ns = fall_next_ns
end
let read_ns = rise_ns
if fall_ns > rise_ns
  let read_ns = fall_ns
end
print rise_ns fall_ns read_ns sen_width_ns

* First read: bit lines, A nodes and junction bias
let sen_1_50p = sen_1 + 50p
let sen_1_2n = sen_1 + 2n
let amin = v(xdut.xsa.ap)
let amin = v(xdut.xsa.an) * (v(xdut.xsa.an) lt v(xdut.xsa.ap)) + v(xdut.xsa.ap) * (v(xdut.xsa.an) ge v(xdut.xsa.ap))
let vj = v(mp0) - v(sl)
meas tran blp_at_sen find v(xdut.blp) at=$&sen_1
meas tran bln_at_sen find v(xdut.bln) at=$&sen_1
meas tran amin_50ps min amin from=$&sen_1 to=$&sen_1_50p
meas tran vj_peak max vj from=$&sen_1 to=$&sen_1_2n
meas tran sw_1 when v(xdut.xsa.bn)=$&vdd_half rise=1
meas tran vj_switch find vj at=$&sw_1
.endc
