core_ctx: context select alone, series resistance of every selected path
* ---------------------------------------------------------------------------
* core_ctx.sp  context select alone, resistance of each selected path
* ---------------------------------------------------------------------------

.include ../ip/ctx_select.spice
.include pairs.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vbias=0.4

* ---------------------------------------------------------------------------
* Supplies and select lines
* ---------------------------------------------------------------------------
* One context at a time, 10 ns each, so that every gate is judged.
vdd   vdd  0 {vdd}
vbias bias 0 {vbias}
vsel0 sel0_in 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vsel1 sel1_in 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vsel2 sel2_in 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
vsel3 sel3_in 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
vsel4 sel4_in 0 pwl(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
vsel5 sel5_in 0 pwl(0 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vsel6 sel6_in 0 pwl(0 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0)
vsel7 sel7_in 0 pwl(0 0 70n 0 70.05n {vdd})
xbs0 sel0 sel0_in vdd 0 sg13g2_buf_2
xbs1 sel1 sel1_in vdd 0 sg13g2_buf_2
xbs2 sel2 sel2_in vdd 0 sg13g2_buf_2
xbs3 sel3 sel3_in vdd 0 sg13g2_buf_2
xbs4 sel4 sel4_in vdd 0 sg13g2_buf_2
xbs5 sel5 sel5_in vdd 0 sg13g2_buf_2
xbs6 sel6 sel6_in vdd 0 sg13g2_buf_2
xbs7 sel7 sel7_in vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Context select, junctions and bit-line loads
* ---------------------------------------------------------------------------
* Junction bottoms sit at 0 V, as SL does while the foot is on. Each bit
* line is fed from the bias supply through a kit poly resistor and a
* current probe.
xdut vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 blp bln
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn0 mn1 mn2 mn3 mn4 mn5 mn6 mn7 ctx_select
xj0 mp0 mn0 0 mtj_pair bit=1
xj1 mp1 mn1 0 mtj_pair bit=0
xj2 mp2 mn2 0 mtj_pair bit=1
xj3 mp3 mn3 0 mtj_pair bit=0
xj4 mp4 mn4 0 mtj_pair bit=1
xj5 mp5 mn5 0 mtj_pair bit=0
xj6 mp6 mn6 0 mtj_pair bit=1
xj7 mp7 mn7 0 mtj_pair bit=0

xrp bias feedp 0 rppd w=0.5e-6 l=2e-6
xrn bias feedn 0 rppd w=0.5e-6 l=2e-6
vip feedp blp 0
vin feedn bln 0

.tran 10p 80n
.save v(blp) v(bln) v(mp0) v(mp1) v(mp2) v(mp3) v(mp4) v(mp5) v(mp6) v(mp7)
+ v(mn0) v(mn1) v(mn2) v(mn3) v(mn4) v(mn5) v(mn6) v(mn7) i(vip) i(vin)

.control
run

* Each path 2 ns before its context ends: drop across the gates over the
* bit-line current
let tg_ohm = 0
foreach k 0 1 2 3 4 5 6 7
  let at = ($k * 10 + 8) * 1n
  meas tran vbp find v(blp) at=$&at
  meas tran vbn find v(bln) at=$&at
  meas tran vmp find v(mp$k) at=$&at
  meas tran vmn find v(mn$k) at=$&at
  meas tran ibp find i(vip) at=$&at
  meas tran ibn find i(vin) at=$&at
  let rp = (vbp - vmp) / ibp
  let rn = (vbn - vmn) / ibn
  echo "context $k: BLP path $&rp ohm, BLN path $&rn ohm"
  if rp > tg_ohm
    let tg_ohm = rp
  end
  if rn > tg_ohm
    let tg_ohm = rn
  end
end
print tg_ohm
.endc
