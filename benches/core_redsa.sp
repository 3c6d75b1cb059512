core_redsa: REDSA alone, reads of a stored 1 and a stored 0 at TMR 100%
* ---------------------------------------------------------------------------
* core_redsa.sp  REDSA alone, one read of each data value
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/out_latch.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* ---------------------------------------------------------------------------
* Supplies and SEN
* ---------------------------------------------------------------------------
* Bit lines and SL start at 0 V and precharge for 10 ns. SEN is then high
* for 2 ns, about the width that the timer gives.
vdd  vdd    0 {vdd}
vsen sen_in 0 pwl(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
xbs1 sen1 sen_in vdd 0 sg13g2_buf_4
xbs0 sen0 sen_in vdd 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Two copies: a stored 1 and a stored 0
* ---------------------------------------------------------------------------
* Each latch starts in the state opposite to its read, so that a read that
* never resolves cannot pass on the old value.
xsa1 vdd 0 sen1 blp1 bln1 sl1 outp1 outn1 redsa
xj1  blp1 bln1 sl1 mtj_pair bit=1
xl1  vdd 0 outp1 outn1 q1 qb1 out_latch

xsa0 vdd 0 sen0 blp0 bln0 sl0 outp0 outn0 redsa
xj0  blp0 bln0 sl0 mtj_pair bit=0
xl0  vdd 0 outp0 outn0 q0 qb0 out_latch

.ic v(q1)=0 v(qb1)={vdd} v(q0)={vdd} v(qb0)=0
.tran 5p 16n
.save v(vdd) v(sen1) v(sen0) v(outp1) v(outn1) v(outp0) v(outn0) v(q1) v(q0)

.control
run
let vsup = v(vdd)[0]
let half = vsup / 2
let lo = 0.1 * vsup
let hi = 0.9 * vsup

* Outputs just before SEN falls, Q 2 ns later
meas tran sen1_fall when v(sen1)=$&hi fall=1
meas tran sen0_fall when v(sen0)=$&hi fall=1
let after1 = sen1_fall + 2n
let after0 = sen0_fall + 2n
meas tran outp1_end find v(outp1) at=$&sen1_fall
meas tran outn1_end find v(outn1) at=$&sen1_fall
meas tran outp0_end find v(outp0) at=$&sen0_fall
meas tran outn0_end find v(outn0) at=$&sen0_fall
meas tran q1_end find v(q1) at=$&after1
meas tran q0_end find v(q0) at=$&after0
let resolved1 = (outp1_end lt lo) & (outn1_end gt hi)
let resolved0 = (outn0_end lt lo) & (outp0_end gt hi)
let bit1 = q1_end gt half
let bit0 = q0_end gt half
let errors = (1 - resolved1) + (bit1 ne 1) + (1 - resolved0) + (bit0 ne 0)
echo "stored 1: Q $&bit1, resolved $&resolved1; stored 0: Q $&bit0, resolved $&resolved0"
print errors

* Read delay, SEN to Q at half supply
meas tran sen1_rise when v(sen1)=$&half rise=1
meas tran sen0_rise when v(sen0)=$&half rise=1
meas tran q1_edge when v(q1)=$&half rise=1
meas tran q0_edge when v(q0)=$&half fall=1
let read1_ns = (q1_edge - sen1_rise) * 1e9
let read0_ns = (q0_edge - sen0_rise) * 1e9
let read_ns = read1_ns
if read0_ns > read1_ns
  let read_ns = read0_ns
end
print read1_ns read0_ns read_ns
.endc
