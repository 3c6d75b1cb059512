* ---------------------------------------------------------------------------
* restore_common.inc  two read paths, sequencers and the restore checks
* ---------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, clock and wake-up reset
* ---------------------------------------------------------------------------
* vdd feeds both read paths alone, so that its current after done is the
* IP's own. Drivers, capture flops and bridges sit on vdrv.
vdd  vdd     0 {vdd}
vdrv vdrv    0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
* The first clock edge falls inside reset. The sequencer's reset is
* asynchronous, and a reset that is low from time zero has no falling edge
* in the logic simulation, so that edge is what clears the flops.
vrst rst_src 0 pwl(0 0 6n 0 6.05n {vdd})

* ---------------------------------------------------------------------------
* Sequencers
* ---------------------------------------------------------------------------
aseq [dclk_a drst_a dsense_a dclk_b drst_b dsense_b]
+ [dsel_a7 dsel_a6 dsel_a5 dsel_a4 dsel_a3 dsel_a2 dsel_a1 dsel_a0 dstart_a
+  dcfg_a7 dcfg_a6 dcfg_a5 dcfg_a4 dcfg_a3 dcfg_a2 dcfg_a1 dcfg_a0 ddone_a
+  dsel_b7 dsel_b6 dsel_b5 dsel_b4 dsel_b3 dsel_b2 dsel_b1 dsel_b0 dstart_b
+  dcfg_b7 dcfg_b6 dcfg_b5 dcfg_b4 dcfg_b3 dcfg_b2 dcfg_b1 dcfg_b0 ddone_b]
+ restore_pair
.model restore_pair d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/restore_pair.vvp"]

* ---------------------------------------------------------------------------
* Read paths
* ---------------------------------------------------------------------------
.model mtj_bench mtj

xa vdd vdrv 0 clk_src rst_src dclk_a drst_a dsense_a
+ dsel_a0 dsel_a1 dsel_a2 dsel_a3 dsel_a4 dsel_a5 dsel_a6 dsel_a7 dstart_a
+ dcfg_a0 dcfg_a1 dcfg_a2 dcfg_a3 dcfg_a4 dcfg_a5 dcfg_a6 dcfg_a7 ddone_a
+ restore_copy pattern={pattern_a}

xb vdd vdrv 0 clk_src rst_src dclk_b drst_b dsense_b
+ dsel_b0 dsel_b1 dsel_b2 dsel_b3 dsel_b4 dsel_b5 dsel_b6 dsel_b7 dstart_b
+ dcfg_b0 dcfg_b1 dcfg_b2 dcfg_b3 dcfg_b4 dcfg_b5 dcfg_b6 dcfg_b7 ddone_b
+ restore_copy pattern={pattern_b}

* ---------------------------------------------------------------------------
* Wake-up state
* ---------------------------------------------------------------------------
* Each out_latch starts opposite to the bit of its context 0. Bit lines
* and SL start discharged.
.ic v(xa.q)={vdd * (1 - pattern_a + 2 * floor(pattern_a / 2))}
+   v(xa.qb)={vdd * (pattern_a - 2 * floor(pattern_a / 2))}
.ic v(xb.q)={vdd * (1 - pattern_b + 2 * floor(pattern_b / 2))}
+   v(xb.qb)={vdd * (pattern_b - 2 * floor(pattern_b / 2))}
.ic v(xa.xdut.blp)=0 v(xa.xdut.bln)=0 v(xa.sl)=0
.ic v(xb.xdut.blp)=0 v(xb.xdut.bln)=0 v(xb.sl)=0

.save v(vdd) i(vdd)
.save v(xa.clk) v(xa.q) v(xa.xdut.sen) v(xa.xdut.outp) v(xa.xdut.outn)
.save v(xb.clk) v(xb.q) v(xb.xdut.sen) v(xb.xdut.outp) v(xb.xdut.outn)
.save v(xa.cfg0) v(xa.cfg1) v(xa.cfg2) v(xa.cfg3)
.save v(xa.cfg4) v(xa.cfg5) v(xa.cfg6) v(xa.cfg7) v(xa.done)
.save v(xb.cfg0) v(xb.cfg1) v(xb.cfg2) v(xb.cfg3)
.save v(xb.cfg4) v(xb.cfg5) v(xb.cfg6) v(xb.cfg7) v(xb.done)
.save v(xa.xdut.blp) v(xa.xdut.bln) v(xa.xdut.xsa.ap) v(xa.xdut.xsa.an)
.save v(xa.xdut.xsa.bp) v(xa.xdut.xsa.bn) v(xa.mp0) v(xa.sl)

.control
set num_threads=1
* A 50 ps step limit restored every bit at tt as 20 ps did, in 195 s of
* CPU.
tran 10p 400n 0 50p

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------
let vsup  = v(vdd)[0]
let vmid  = 0.5 * vsup
let vlow  = 0.1 * vsup
let vhigh = 0.9 * vsup

* ---------------------------------------------------------------------------
* Reads and shadow register
* ---------------------------------------------------------------------------
* Every measure is preset to -999 so that one that fails cannot leave an
* earlier value behind. A missing value counts as an error.
let errors = 0
foreach copy a b
  let pattern = pattern_$copy
  let value   = 0
  let k = 0
  while k < 8
    let bit     = floor(pattern / 2^k) - 2 * floor(pattern / 2^(k + 1))
    let read    = k + 1
    let capture = 7 + 4 * k

    * OUTP and OUTN are taken while SEN is still above 90%, before the
    * precharge devices start to pull them back.
    let outp_$copy$&k = -999
    let outn_$copy$&k = -999
    let q_$copy$&k    = -999
    meas tran outp_$copy$&k find v(x{$copy}.xdut.outp) when v(x{$copy}.xdut.sen)=$&vhigh fall=$&read
    meas tran outn_$copy$&k find v(x{$copy}.xdut.outn) when v(x{$copy}.xdut.sen)=$&vhigh fall=$&read
    meas tran q_$copy$&k    find v(x{$copy}.q) when v(x{$copy}.clk)=$&vmid rise=$&capture

    let outp = outp_$copy$&k
    let outn = outn_$copy$&k
    let q    = q_$copy$&k
    let missing    = (outp lt -900) + (outn lt -900) + (q lt -900)
    let resolved   = ((outp lt vlow) and (outn gt vhigh)) or ((outn lt vlow) and (outp gt vhigh))
    let q_wrong    = abs((q gt vmid) - bit)
    let unresolved = 1 - resolved
    let errors = errors + q_wrong + unresolved + (missing gt 0)
    let k = k + 1
  end

  let tdone_$copy = -999
  meas tran tdone_$copy when v(x{$copy}.done)=$&vmid rise=1
  let tdone = tdone_$copy
  let errors = errors + 8 * (tdone lt -900)
  let tread = tdone + 5n

  let k = 0
  while k < 8
    let bit = floor(pattern / 2^k) - 2 * floor(pattern / 2^(k + 1))
    let cfgbit_$copy$&k = -999
    meas tran cfgbit_$copy$&k find v(x{$copy}.cfg$&k) at=$&tread
    let cfgbit = cfgbit_$copy$&k
    let stored = cfgbit gt vmid
    let errors = errors + abs(stored - bit) + (cfgbit lt -900)
    let value  = value + stored * 2^k
    let k = k + 1
  end
  let cfg_$copy = value

  let done_level_$copy = -999
  meas tran done_level_$copy find v(x{$copy}.done) at=399n
  let done_$copy = done_level_$copy gt vmid
end

* ---------------------------------------------------------------------------
* Supply current after done
* ---------------------------------------------------------------------------
let idd_from = tdone_a * (tdone_a ge tdone_b) + tdone_b * (tdone_b gt tdone_a) + 10n
let idd_to   = idd_from + 30n
meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to
let idd_after_done_ua = -1e6 * idd_avg

* ---------------------------------------------------------------------------
* First read of copy a
* ---------------------------------------------------------------------------
* Context 0 of copy a holds 1, so its BLN side discharges first and bn is
* the first inverter output to switch.
meas tran tsen      when v(xa.xdut.sen)=$&vmid rise=1
meas tran tsen_fall when v(xa.xdut.sen)=$&vmid fall=1
meas tran blp_at_sen find v(xa.xdut.blp) at=$&tsen
meas tran bln_at_sen find v(xa.xdut.bln) at=$&tsen
let tsen_50ps = tsen + 50p
meas tran amin_p min v(xa.xdut.xsa.ap) from=$&tsen to=$&tsen_50ps
meas tran amin_n min v(xa.xdut.xsa.an) from=$&tsen to=$&tsen_50ps
let amin_50ps = amin_p * (amin_p le amin_n) + amin_n * (amin_n lt amin_p)
let vj = v(xa.mp0) - v(xa.sl)
meas tran vj_peak   max vj from=$&tsen to=$&tsen_fall
meas tran vj_switch find vj when v(xa.xdut.xsa.bn)=$&vmid rise=1 td=$&tsen

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
print cfg_a cfg_b done_a done_b
print idd_after_done_ua
print amin_50ps
print errors
.endc
