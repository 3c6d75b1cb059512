harrow-sense restore of 0x55 and 0xAA with waveforms written out
* ---------------------------------------------------------------------------
* restore_waves.sp  restore bench with its waveforms on file
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include restore_copy.inc

.param vdd       = 1.2
.param pattern_a = 85
.param pattern_b = 170

.csparam pattern_a = {pattern_a}
.csparam pattern_b = {pattern_b}

.include restore_common.inc

* ---------------------------------------------------------------------------
* Waveforms of copy a
* ---------------------------------------------------------------------------
* This second control section runs after the bench's own, on its transient.
.save v(xa.rst_n) v(xa.start) v(xa.capture_q)
.save v(xa.sel0) v(xa.sel1) v(xa.sel2) v(xa.sel3)
.save v(xa.sel4) v(xa.sel5) v(xa.sel6) v(xa.sel7)

.control
set wr_singlescale
set wr_vecnames
wrdata restore_waves.txt v(xa.clk) v(xa.rst_n)
+ v(xa.sel0) v(xa.sel1) v(xa.sel2) v(xa.sel3) v(xa.sel4) v(xa.sel5) v(xa.sel6) v(xa.sel7)
+ v(xa.start) v(xa.xdut.sen) v(xa.xdut.outp) v(xa.xdut.outn) v(xa.q) v(xa.capture_q)
+ v(xa.cfg0) v(xa.cfg1) v(xa.cfg2) v(xa.cfg3) v(xa.cfg4) v(xa.cfg5) v(xa.cfg6) v(xa.cfg7)
+ v(xa.done)
.endc

.end
