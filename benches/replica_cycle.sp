calibration path at a held code with the phases running, balance against the replica at dc
.include cells/lshift.sp
.include cells/vref.sp
.include cells/bias_dac.sp
.include cells/cc_core.sp
.include cells/gbuf.sp
.include cells/ccr.sp
.include cells/sc_res.sp
.include cells/comparator.sp

.options method=gear maxord=2

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference current, 10 ua into the pin
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* clock through 50 ohm with 1 ns edges; ph_en rises after 300 ns, as sar_cal leaves reset
vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vph phs 0 pwl(0 0 305n 0 306n {vddd})
rph phs ph_en 1k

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

* ib2 and ib3 as the conveyors' bias diodes; ib1, an equal copy, feeds a second replica whose output
* is held at VCMD, for the dc balance
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=16u l=2u ng=4
xl3 ib3 ib3 vdda vdda sg13_hv_pmos w=16u l=2u ng=4

* calibration path as in ganta; vmo reads the replica's output current
xccr vcmd xr ibr sega gbr so vdda 0 ccr
xgr vcm xr xr gbr vdda 0 gbuf
vmo so s 0
xsc s xr clk ph_en hold strobe top ref vcmd vdda vddd 0 sc_res
xcmp top ref hold strobe cmp vdda vddd 0 comparator
* estimated input of a 1.2 V standard cell
ccmp cmp 0 5f

xccrd vcmd xrd ib1 sega gbrd sd vdda 0 ccr
xgrd vcm xrd xrd gbrd vdda 0 gbuf
* its output at the divider's VCMD from a source of its own, so that its current stays off the divider
vsd sd 0 {vdd*12/22}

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

* dc balance, from the second replica: rx = vd/(4 iout) with its output held at vcmd
let seg = 0
let code = 106
let trial = 64
let rx_found = vector(128)*0
let step = 0
while step < 10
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
  let rx_now = ({$opplot}.v(vcmd) - {$opplot}.v(xrd))/(4*{$opplot}.vsd#branch)
  let rx_found[code] = rx_now
  destroy $opplot

  * step 0 chooses seg at code 106 as sar_cal does, steps 1 to 7 search, 8 and 9 read both sides
  if step eq 0
    if rx_now > rx_target
      let seg = 1
    end
    let code = 64
  end
  if (step > 0) and (step < 8)
    if rx_now < rx_target
      let code = code - trial
    end
    if step < 7
      let code = code + trial/2
    end
    let trial = trial/2
  end
  if step eq 7
    let dc_low = code
  end
  if step eq 8
    let code = dc_low + 1
  end
  let step = step + 1
end
let r0 = rx_found[dc_low]
let r1 = rx_found[dc_low + 1]
let dc_balance = dc_low + (r0 - rx_target)/(r0 - r1)
let rx_per_code = r1 - r0

* the phases at up to three held codes; the balance is interpolated from S - VCMD at the hold edge
let tried = vector(2)*0
let s_err = vector(2)*0
let held_err = vector(2)*0
let code = floor(dc_balance + 0.5)
let run = 0
while run < 2
  alter vbs dc = seg*high
  alter vb6 dc = (floor(code/64) - 2*floor(code/128))*high
  alter vb5 dc = (floor(code/32) - 2*floor(code/64))*high
  alter vb4 dc = (floor(code/16) - 2*floor(code/32))*high
  alter vb3 dc = (floor(code/8) - 2*floor(code/16))*high
  alter vb2 dc = (floor(code/4) - 2*floor(code/8))*high
  alter vb1 dc = (floor(code/2) - 2*floor(code/4))*high
  alter vb0 dc = (code - 2*floor(code/2))*high
  save v(s) v(top) v(ref) v(vcmd) v(xr) v(hold) v(strobe) v(xcmp.held_p) v(xcmp.held_n) i(vmo) v(vdda) v(xsc.s1)
  set runid = "$&run"
  tran 0.1n 2400n 0 0.2n
  set tranplot = $curplot
  let level = v(vdda)[0]/2

  * last hold edge, the S switch opening before it, and the cycle that ends there
  meas tran t_hold when v(hold)=$&level rise=last
  let t_from = t_hold - 10n
  meas tran t_open when v(xsc.s1)=$&level fall=1 from=$&t_from
  meas tran t_strobe when v(strobe)=$&level rise=1 from=$&t_open
  let t_start = t_hold - 100n
  let t_read = t_strobe - 0.3n
  let t_before = t_hold - 0.3n
  let vd = v(vcmd) - v(xr)
  let vr = v(ref) - v(xr)
  let tr = v(top) - v(ref)
  let held = v(xcmp.held_p) - v(xcmp.held_n)
  meas tran vd_mean avg vd from=$&t_start to=$&t_hold
  meas tran vd_hold find vd at=$&t_hold
  meas tran vd_open find vd at=$&t_open
  meas tran vr_hold find vr at=$&t_before
  meas tran x_mean avg v(xr) from=$&t_start to=$&t_hold
  meas tran x_max max v(xr) from=$&t_start to=$&t_hold
  meas tran x_min min v(xr) from=$&t_start to=$&t_hold
  meas tran tr_hold find tr at=$&t_before
  meas tran held_read find held at=$&t_read
  meas tran iout_mean avg i(vmo) from=$&t_start to=$&t_hold
  let t_back = t_start - 100n
  meas tran vd_before avg vd from=$&t_back to=$&t_start
  wrdata cycle$runid v(s) v(top) v(vcmd) v(xr) v(hold) v(strobe) held i(vmo) v(ref)
  setplot $store

  let tried[run] = code
  let s_err[run] = {$tranplot}.held_read
  let held_err[run] = {$tranplot}.tr_hold
  let vd_mean = {$tranplot}.vd_mean
  let vd_residual_mv = (vd_mean - {$tranplot}.vd_hold)*1e3
  let vd_open_mv = (vd_mean - {$tranplot}.vd_open)*1e3
  let vd_seen_mv = (vd_mean - {$tranplot}.vr_hold)*1e3
  let kick_up_mv = ({$tranplot}.x_max - {$tranplot}.x_mean)*1e3
  let kick_down_mv = ({$tranplot}.x_mean - {$tranplot}.x_min)*1e3
  let top_ref_mv = {$tranplot}.tr_hold*1e3
  let held_mv = {$tranplot}.held_read*1e3
  let rx_cycle = vd_mean/(4*{$tranplot}.iout_mean)
  let drift_uv = (vd_mean - {$tranplot}.vd_before)*1e6
  let sd_open = {$tranplot}.held_read
  echo "run $&run code $&code: vd_residual_mv $&vd_residual_mv vd_open_mv $&vd_open_mv vd_seen_mv $&vd_seen_mv kick_up_mv $&kick_up_mv kick_down_mv $&kick_down_mv top_ref_mv $&top_ref_mv held_mv $&held_mv rx_cycle $&rx_cycle drift_uv $&drift_uv"
  destroy $tranplot

  * the held difference rises with the code; the second run is the neighbour on the balance side
  let next = code + 1
  if sd_open > 0
    let next = code - 1
  end
  let code = next
  let run = run + 1
end

* balance codes from the two runs: where the held difference crosses zero, and where top crosses ref
let a = tried[0]
let b = tried[1]
let held_balance = b - s_err[1]*(b - a)/(s_err[1] - s_err[0])
let top_balance = b - held_err[1]*(b - a)/(held_err[1] - held_err[0])

* f0 error against the dc balance, through rx per code near it
let balance_error_pct = (held_balance - dc_balance)*rx_per_code/rx_target*(-100)
let track_hold_pct = (held_balance - top_balance)*rx_per_code/rx_target*(-100)
let csw_pf = csw*1e12

echo "csw_pf = $&csw_pf"
echo "rx_target_ohm = $&rx_target"
echo "seg = $&seg"
echo "dc_balance = $&dc_balance"
echo "held_balance = $&held_balance"
echo "top_balance = $&top_balance"
echo "balance_error_pct = $&balance_error_pct"
echo "track_hold_pct = $&track_hold_pct"
echo "vd_residual_mv = $&vd_residual_mv"
echo "vd_open_mv = $&vd_open_mv"
echo "vd_seen_mv = $&vd_seen_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "top_ref_mv = $&top_ref_mv"
echo "held_mv = $&held_mv"
echo "rx_cycle_ohm = $&rx_cycle"
.endc
.end
