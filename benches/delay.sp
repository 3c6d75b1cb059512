delay: read delay from SEN to Q, both polarities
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

.save v(q) v(vdd) v(xdut.sen) v(xdut.blp) v(xdut.bln) v(sl) v(mp0)
+ v(xdut.xsa.ap) v(xdut.xsa.an) v(xdut.xsa.bn) v(xdut.outp) v(xdut.outn)

.control
run
let vdd_half = v(vdd)[0] / 2

* Reads
meas tran sen_1  when v(xdut.sen)=$&vdd_half rise=1
meas tran q_1    when v(q)=$&vdd_half rise=1
meas tran sen_2  when v(xdut.sen)=$&vdd_half rise=2
meas tran q_2    when v(q)=$&vdd_half fall=1
meas tran sen_1_end when v(xdut.sen)=$&vdd_half fall=1
let sen_width_ns = (sen_1_end - sen_1) * 1e9
let rise_ns = (q_1 - sen_1) * 1e9
let fall_ns = (q_2 - sen_2) * 1e9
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
