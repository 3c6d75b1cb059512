harrow-sense restore of 0x33 and 0x0F on two read paths
* ---------------------------------------------------------------------------
* restore_codes.sp  wake-up restore of 0x33 and 0x0F
* ---------------------------------------------------------------------------

.include ../ip/redsa.spice
.include ../ip/ctx_select.spice
.include ../ip/sen_timer.spice
.include ../ip/out_latch.spice
.include ../ip/harrow_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include restore_copy.inc

.param vdd       = 1.2
.param pattern_a = 51
.param pattern_b = 15

.csparam pattern_a = {pattern_a}
.csparam pattern_b = {pattern_b}

.include restore_common.inc

.end
