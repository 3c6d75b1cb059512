tmr50: reads at TMR 50% with the junction variations at their worst
* ---------------------------------------------------------------------------
* tmr50.sp  reads at TMR 50%, worst junction variations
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
* Contexts 0 to 3 are read in turn, 30 ns each, with START in the middle
* 10 ns. The data alternate 1 0 1 0 and Q starts at 0, so a read that never
* resolves cannot pass on the previous value.
vdd   vdd      0 {vdd}
vsel0 sel0_in  0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0)
vsel1 sel1_in  0 pwl(0 0 40n 0 40.05n {vdd} 70n {vdd} 70.05n 0)
vsel2 sel2_in  0 pwl(0 0 70n 0 70.05n {vdd} 100n {vdd} 100.05n 0)
vsel3 sel3_in  0 pwl(0 0 100n 0 100.05n {vdd} 130n {vdd} 130.05n 0)
vstart start_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0
+ 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0)
xbs0 sel0  sel0_in  vdd 0 sg13g2_buf_2
xbs1 sel1  sel1_in  vdd 0 sg13g2_buf_2
xbs2 sel2  sel2_in  vdd 0 sg13g2_buf_2
xbs3 sel3  sel3_in  vdd 0 sg13g2_buf_2
xbst start start_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path and junctions
* ---------------------------------------------------------------------------
* TMR 50%: 3% low on the antiparallel junction, 3% high on the parallel one;
* oxide +3% and -3%, common to each pair, with both data values.
xdut vdd 0 start sel0 sel1 sel2 sel3 0 0 0 0
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb harrow_sense
xj0 mp0 mn0 sl mtj_pair bit=1 tmr=0.5 dtox=0.03  dtmr=0.03
xj1 mp1 mn1 sl mtj_pair bit=0 tmr=0.5 dtox=0.03  dtmr=0.03
xj2 mp2 mn2 sl mtj_pair bit=1 tmr=0.5 dtox=-0.03 dtmr=0.03
xj3 mp3 mn3 sl mtj_pair bit=0 tmr=0.5 dtox=-0.03 dtmr=0.03
xj4 mp4 mn4 sl mtj_pair bit=1 tmr=0.5
xj5 mp5 mn5 sl mtj_pair bit=0 tmr=0.5
xj6 mp6 mn6 sl mtj_pair bit=1 tmr=0.5
xj7 mp7 mn7 sl mtj_pair bit=0 tmr=0.5

* capture flop load on Q, clock held low
xff ffq ffqn 0 q vdd vdd 0 sg13g2_dfrbp_1

.ic v(q)=0 v(qb)={vdd}
* A 20 ps step limit read the same at the slow corner as 5 ps, at half
* the run time.
.tran 5p 135n 0 20p
.save v(q) v(vdd) v(xdut.sen) v(xdut.outp) v(xdut.outn)

.control
run
let vsup = v(vdd)[0]
let v90 = 0.9 * vsup
let lo = 0.1 * vsup
let hi = 0.9 * vsup

* Each read: outputs just before SEN falls, Q and the precharged outputs
* 5 ns later, well before the next read
let errors = 0
let unrecovered = 0
foreach k 1 2 3 4
  let expect = ($k eq 1) + ($k eq 3)
  meas tran sen_fall when v(xdut.sen)=$&v90 fall=$k
  let after = sen_fall + 5n
  meas tran outp_end find v(xdut.outp) at=$&sen_fall
  meas tran outn_end find v(xdut.outn) at=$&sen_fall
  meas tran q_end find v(q) at=$&after
  meas tran outp_next find v(xdut.outp) at=$&after
  meas tran outn_next find v(xdut.outn) at=$&after
  let resolved = ((outp_end lt lo) & (outn_end gt hi)) | ((outn_end lt lo) & (outp_end gt hi))
  let bit = q_end gt (vsup / 2)
  let errors = errors + (1 - resolved) + (bit ne expect)
  let unrecovered = unrecovered + ((outp_next lt hi) | (outn_next lt hi))
  echo "read $k: expected $&expect, Q $&bit, resolved $&resolved"
end
print errors unrecovered
.endc
