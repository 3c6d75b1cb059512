harrow-sense restore of 0x55 and 0xAA on two read paths
* ---------------------------------------------------------------------------
* restore.sp  wake-up restore of 0x55 and 0xAA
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

.end
