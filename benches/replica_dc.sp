replica alone at dc, rx against code, balance code and output resistance
.include cells/lshift.sp
.include cells/vref.sp
.include cells/bias_dac.sp
.include cells/cc_core.sp
.include cells/gbuf.sp
.include cells/ccr.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference current, 10 ua into the pin
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* held code through an estimated 1 kohm cell output
vb6 s6 0 0
vb5 s5 0 0
vb4 s4 0 0
vb3 s3 0 0
vb2 s2 0 0
vb1 s1 0 0
vb0 s0 0 0
vbh sh 0 0
vbs ss 0 0
rb6 s6 b6 1k
rb5 s5 b5 1k
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k
rbh sh bh 1k
rbs ss bs 1k

xref vcm vcmd vdda 0 vref
xdac iref b6 b5 b4 b3 b2 b1 b0 bh bs ib1 ib2 ib3 ibr sega vdda vddd 0 bias_dac

* the core's three bias inputs, as the conveyors' bias diodes
xl1 ib1 ib1 vdda vdda sg13_hv_pmos w=16u l=2u ng=4
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=16u l=2u ng=4
xl3 ib3 ib3 vdda vdda sg13_hv_pmos w=16u l=2u ng=4

* replica with its own ground buffer; y from vcmd, or from vcm plus vy for small-signal rx
vmr ibr ibm 0
vy yd vcm 0
xccr yr xrc ibm sega gbr s vdda 0 ccr
vxc xrc xr 0
xgr vcm xr xr gbr vdda 0 gbuf
* S at the divider's VCMD from a source of its own, so that the output current stays off the divider
vs s 0 dc {vdd*12/22} ac 1
ryd yr vcmd 1m
ryy yr yd 1g

* the switched capacitor as drawn, for the capacitor corner
xcref cref0 0 cap_cmim w=54.35u l=54.35u

.control
set num_threads=1
let fclk = 10e6
op
let high = v(vddd)
let csw = @c.xcref.c1[capacitance]
let rx_target = 1/(4*fclk*csw)
set store = $curplot

* rx = vd/(4 iout) with S held at VCMD: seg as sar_cal decides it at code 106, then the code by bisection,
* then both neighbours and both ends of the range
let rx = vector(256)*0
let iout = vector(256)*0
let ib = vector(256)*0
let vd = vector(256)*0
let order = vector(14)*0
let seg = 0
let code = 106
let trial = 64
let step = 0
while step < 14
  if step eq 10
    let code = 0
  end
  if step eq 11
    let code = 127
  end
  if step eq 12
    let seg = 1 - seg
    let code = 0
  end
  if step eq 13
    let code = 127
  end
  alter vbs dc = seg*high
  alter vb6 dc = (floor(code/64) - 2*floor(code/128))*high
  alter vb5 dc = (floor(code/32) - 2*floor(code/64))*high
  alter vb4 dc = (floor(code/16) - 2*floor(code/32))*high
  alter vb3 dc = (floor(code/8) - 2*floor(code/16))*high
  alter vb2 dc = (floor(code/4) - 2*floor(code/8))*high
  alter vb1 dc = (floor(code/2) - 2*floor(code/4))*high
  alter vb0 dc = (code - 2*floor(code/2))*high
  op
  set opplot = $curplot
  setplot $store
  let index = 128*seg + code
  let iout[index] = {$opplot}.vs#branch
  let ib[index] = -{$opplot}.vmr#branch
  let vd[index] = {$opplot}.v(vcmd) - {$opplot}.v(xr)
  let rx[index] = vd[index]/(4*iout[index])
  destroy $opplot
  if step eq 0
    if rx[index] > rx_target
      let seg = 1
    end
    let code = 64
  end
  if (step > 0) and (step < 8)
    if rx[index] < rx_target
      let code = code - trial
    end
    if step < 7
      let code = code + trial/2
    end
    let trial = trial/2
  end
  if step eq 7
    let low = code
    if low > 126
      let low = 126
      let code = 126
    end
  end
  if step eq 8
    let code = low + 1
  end
  let step = step + 1
end
let seg = 1 - seg

* fractional code where rx crosses the target
let base = 128*seg
let r0 = rx[base + low]
let r1 = rx[base + low + 1]
let balance_code = low + (r0 - rx_target)/(r0 - r1)
let frac = balance_code - low
let ib_balance_ua = (ib[base + low] + frac*(ib[base + low + 1] - ib[base + low]))*1e6
let iout_balance_ua = (iout[base + low] + frac*(iout[base + low + 1] - iout[base + low]))*1e6
let vd_balance_mv = (vd[base + low] + frac*(vd[base + low + 1] - vd[base + low]))*1e3
let rx_code0 = rx[base]
let rx_code127 = rx[base + 127]
let ib_code0_ua = ib[base]*1e6
let ib_code127_ua = ib[base + 127]*1e6
let other = 128*(1 - seg)
let rx_other_code0 = rx[other]
let rx_other_code127 = rx[other + 127]
let csw_pf = csw*1e12
let rx_target_ohm = rx_target
let ib_code0_ua = ib[base]*1e6
let ib_code127_ua = ib[base + 127]*1e6

* output resistance and small-signal rx at the nearest code
let code = floor(balance_code + 0.5)
if code < 0
  let code = 0
end
if code > 127
  let code = 127
end
alter vbs dc = seg*high
alter vb6 dc = (floor(code/64) - 2*floor(code/128))*high
alter vb5 dc = (floor(code/32) - 2*floor(code/64))*high
alter vb4 dc = (floor(code/16) - 2*floor(code/32))*high
alter vb3 dc = (floor(code/8) - 2*floor(code/16))*high
alter vb2 dc = (floor(code/4) - 2*floor(code/8))*high
alter vb1 dc = (floor(code/2) - 2*floor(code/4))*high
alter vb0 dc = (code - 2*floor(code/2))*high
ac lin 1 1k 1k
set acplot = $curplot
setplot $store
let rout_mohm = 1/abs({$acplot}.vs#branch)/1e6
destroy $acplot

* the same from a dc step of s, 50 mv each way
let vs0 = v(s)
let vs_up = vs0 + 0.05
let vs_down = vs0 - 0.05
alter vs dc = vs_up
op
set p1 = $curplot
setplot $store
alter vs dc = vs_down
op
set p2 = $curplot
setplot $store
let rout_dc_mohm = 0.1/({$p2}.vs#branch - {$p1}.vs#branch)/1e6
destroy $p1
destroy $p2
alter vs dc = vs0

* quarter output against the current into x, with y at VCMD
op
set p3 = $curplot
setplot $store
let copy_pct = (4*{$p3}.vs#branch/{$p3}.vxc#branch - 1)*100
destroy $p3

* rx with y at vcm +- 10 mv, against the large-signal rx at vd
alter ryd r = 1g
alter ryy r = 1m
alter vy dc = 0.01
op
set p1 = $curplot
alter vy dc = -0.01
op
set p2 = $curplot
setplot $store
let rx_small = (({$p1}.v(yr) - {$p1}.v(xr)) - ({$p2}.v(yr) - {$p2}.v(xr)))/(4*({$p1}.vs#branch - {$p2}.vs#branch))
let rx_code = rx[base + code]
let large_signal_pct = (rx_code/rx_small - 1)*100

echo "csw_pf = $&csw_pf"
echo "rx_target_ohm = $&rx_target_ohm"
echo "seg = $&seg"
echo "balance_code = $&balance_code"
echo "ib_balance_ua = $&ib_balance_ua"
echo "iout_balance_ua = $&iout_balance_ua"
echo "vd_balance_mv = $&vd_balance_mv"
echo "ib_code0_ua = $&ib_code0_ua"
echo "ib_code127_ua = $&ib_code127_ua"
echo "rx_code0_ohm = $&rx_code0"
echo "rx_code127_ohm = $&rx_code127"
echo "rx_other_code0_ohm = $&rx_other_code0"
echo "rx_other_code127_ohm = $&rx_other_code127"
echo "rout_mohm = $&rout_mohm"
echo "rout_dc_mohm = $&rout_dc_mohm"
echo "rx_small_ohm = $&rx_small"
echo "large_signal_pct = $&large_signal_pct"
echo "copy_pct = $&copy_pct"
.endc
.end
