* ---------------------------------------------------------------------------
* restore_copy.inc  one read path with its drivers and junctions
* ---------------------------------------------------------------------------

* The sequencer itself sits outside, in the bench's single d_cosim instance.
* Digital ports (D...) carry its inputs and outputs across this boundary.

.subckt restore_copy VDD VDRV VSS CLK_SRC RST_SRC DCLK DRST DSENSE
+ DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSTART
+ DCFG0 DCFG1 DCFG2 DCFG3 DCFG4 DCFG5 DCFG6 DCFG7 DDONE
+ params: pattern=0

* ---------------------------------------------------------------------------
* Stored bits
* ---------------------------------------------------------------------------
.param bit0 = {floor(pattern /   1) - 2 * floor(pattern /   2)}
.param bit1 = {floor(pattern /   2) - 2 * floor(pattern /   4)}
.param bit2 = {floor(pattern /   4) - 2 * floor(pattern /   8)}
.param bit3 = {floor(pattern /   8) - 2 * floor(pattern /  16)}
.param bit4 = {floor(pattern /  16) - 2 * floor(pattern /  32)}
.param bit5 = {floor(pattern /  32) - 2 * floor(pattern /  64)}
.param bit6 = {floor(pattern /  64) - 2 * floor(pattern / 128)}
.param bit7 = {floor(pattern / 128) - 2 * floor(pattern / 256)}

* ---------------------------------------------------------------------------
* Bridges
* ---------------------------------------------------------------------------
.model to_logic  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
+ rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------------------
* Clock, reset and captured bit to the sequencer
* ---------------------------------------------------------------------------
xbclk  clk   CLK_SRC VDRV VSS sg13g2_buf_2
xbrst  rst_n RST_SRC VDRV VSS sg13g2_buf_2
atoseq [clk rst_n capture_q] [DCLK DRST DSENSE] to_logic

* ---------------------------------------------------------------------------
* Select and start into the IP
* ---------------------------------------------------------------------------
afromseq [DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DSEL5 DSEL6 DSEL7 DSTART]
+ [sel_raw0 sel_raw1 sel_raw2 sel_raw3 sel_raw4 sel_raw5 sel_raw6 sel_raw7
+ start_raw] to_analog
xbsel0  sel0  sel_raw0  VDRV VSS sg13g2_buf_2
xbsel1  sel1  sel_raw1  VDRV VSS sg13g2_buf_2
xbsel2  sel2  sel_raw2  VDRV VSS sg13g2_buf_2
xbsel3  sel3  sel_raw3  VDRV VSS sg13g2_buf_2
xbsel4  sel4  sel_raw4  VDRV VSS sg13g2_buf_2
xbsel5  sel5  sel_raw5  VDRV VSS sg13g2_buf_2
xbsel6  sel6  sel_raw6  VDRV VSS sg13g2_buf_2
xbsel7  sel7  sel_raw7  VDRV VSS sg13g2_buf_2
xbstart start start_raw VDRV VSS sg13g2_buf_2

* ---------------------------------------------------------------------------
* Read path
* ---------------------------------------------------------------------------
xdut VDD VSS start sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 sl q qb
+ harrow_sense

* ---------------------------------------------------------------------------
* Capture flop
* ---------------------------------------------------------------------------
xcapture capture_q capture_qn clk q rst_n VDRV VSS sg13g2_dfrbp_1

* ---------------------------------------------------------------------------
* Shadow register readout
* ---------------------------------------------------------------------------
areadout [DCFG0 DCFG1 DCFG2 DCFG3 DCFG4 DCFG5 DCFG6 DCFG7 DDONE]
+ [cfg0 cfg1 cfg2 cfg3 cfg4 cfg5 cfg6 cfg7 done] to_analog

* ---------------------------------------------------------------------------
* Junction pairs
* ---------------------------------------------------------------------------
* A stored 1 has the BLP junction antiparallel and the BLN junction parallel.
Nmp0 mp0 sl mtj_bench state={bit0}
Nmn0 mn0 sl mtj_bench state={1 - bit0}
Nmp1 mp1 sl mtj_bench state={bit1}
Nmn1 mn1 sl mtj_bench state={1 - bit1}
Nmp2 mp2 sl mtj_bench state={bit2}
Nmn2 mn2 sl mtj_bench state={1 - bit2}
Nmp3 mp3 sl mtj_bench state={bit3}
Nmn3 mn3 sl mtj_bench state={1 - bit3}
Nmp4 mp4 sl mtj_bench state={bit4}
Nmn4 mn4 sl mtj_bench state={1 - bit4}
Nmp5 mp5 sl mtj_bench state={bit5}
Nmn5 mn5 sl mtj_bench state={1 - bit5}
Nmp6 mp6 sl mtj_bench state={bit6}
Nmn6 mn6 sl mtj_bench state={1 - bit6}
Nmp7 mp7 sl mtj_bench state={bit7}
Nmn7 mn7 sl mtj_bench state={1 - bit7}

.ends restore_copy
