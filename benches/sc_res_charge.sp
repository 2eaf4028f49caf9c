switched capacitor with its comparator load, charge per cycle and charge into x at each edge
.include cells/lshift.sp
.include cells/vref.sp
.include cells/sc_res.sp
.include cells/comparator.sp

.options method=gear maxord=2

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock through 50 ohm with 1 ns edges, ph_en from an estimated 1 kohm cell output
vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vph phs 0 pwl(0 0 305n 0 306n {vddd})
rph phs ph_en 1k

* x held about 140 mV below VCMD by a source, so that the charge of each edge can be read in vx;
* the replica's output as a current near the balance
xref vcm vcmd vdda 0 vref
ex xs 0 vcmd 0 1
vx xs xr {0.042*vdd}
is 0 s {0.042*vdd/22.5k}

xsc s xr clk ph_en hold strobe top ref vcmd vdda vddd 0 sc_res
xcmp top ref hold strobe cmp vdda vddd 0 comparator
* estimated input of a 1.2 V standard cell
ccmp cmp 0 5f

* a second copy at rest for the capacitance of top: phase 1 (clock high) against phase 2 (clock low)
vclk2 clk2 0 0
vph2 ph2 0 {vddd}
vx2 x2 0 {vdd/2}
vs2 s2 x2 dc 0.15 ac 1
xsc2 s2 x2 clk2 ph2 hold2 strobe2 top2 ref2 vcmd vdda vddd 0 sc_res
xcmp2 top2 ref2 hold2 strobe2 cmp2 vdda vddd 0 comparator

* the switched capacitor of the balance equation, for the capacitor corner
xcref cref0 0 cap_cmim w=54.35u l=54.35u

.control
set num_threads=1
op
let csw = @c.xcref.c1[capacitance]
let csw_drawn = @c.xsc.xcsw.c1[capacitance]
let i0 = @is[dc]
set store = $curplot

* capacitance on S with top joined (phase 1) and apart (phase 2); the difference less csw is top's own
alter vclk2 dc = {vddd}
ac lin 1 1meg 1meg
set acplot = $curplot
setplot $store
let c_joined = abs(imag({$acplot}.vs2#branch))/(2*pi*1e6)
destroy $acplot
alter vclk2 dc = 0
ac lin 1 1meg 1meg
set acplot = $curplot
setplot $store
let c_apart = abs(imag({$acplot}.vs2#branch))/(2*pi*1e6)
destroy $acplot
let top_par_ff = (c_joined - c_apart - csw_drawn)*1e15
echo "top_par_ff = $&top_par_ff"

* two runs near the balance; the charge per cycle is read where the held difference crosses zero
let q_run = vector(2)*0
let held_run = vector(2)*0
let vd_run = vector(2)*0
let k = 0
while k < 2
  let i_now = i0*(1 + 0.01*k)
  alter is dc = i_now
  save v(ref) v(s) v(top) v(vcmd) v(xr) v(hold) v(xsc.s1) v(xsc.t2) v(strobe) v(xcmp.held_p) v(xcmp.held_n) i(vx) v(vdda) v(cmp)
  tran 0.05n 1500n 0 0.1n
  set tranplot = $curplot
  let level = v(vdda)[0]/2
  wrdata scq.dat v(top) v(vcmd) v(xcmp.held_p) v(xcmp.held_n) v(hold) v(xsc.s1) v(xsc.t2) v(strobe) v(xr) v(s)

  * edges of the last full cycle: phase 1 ends, hold, phase 2 starts and ends, phase 1 starts
  meas tran t_open when v(xsc.s1)=$&level fall=last
  let t_from = t_open - 150n
  meas tran t_p1_off when v(xsc.s1)=$&level fall=1 from=$&t_from
  meas tran t_hold when v(hold)=$&level rise=1 from=$&t_p1_off
  meas tran t_p2_on when v(xsc.t2)=$&level rise=1 from=$&t_p1_off
  meas tran t_p2_off when v(xsc.t2)=$&level fall=1 from=$&t_p2_on
  meas tran t_p1_on when v(xsc.s1)=$&level rise=1 from=$&t_p2_off
  meas tran t_strobe when v(strobe)=$&level rise=1 from=$&t_p1_off

  * charge per cycle out of x, and what each edge adds to the mean flow
  let t_end = t_p1_off + 100n
  meas tran q_cycle integ i(vx) from=$&t_p1_off to=$&t_end
  let i_mean = q_cycle/100n
  let ix = i(vx) - i_mean
  let a = t_p1_off - 1.5n
  let b = t_p1_off + 2.5n
  meas tran q_p1_off integ ix from=$&a to=$&b
  let a = t_p2_on - 1.5n
  let b = t_p2_on + 2.5n
  meas tran q_p2_on integ ix from=$&a to=$&b
  let a = t_p2_off - 1.5n
  let b = t_p2_off + 2.5n
  meas tran q_p2_off integ ix from=$&a to=$&b
  let a = t_p1_on - 1.5n
  let b = t_p1_on + 2.5n
  meas tran q_p1_on integ ix from=$&a to=$&b

  * held difference as the latch fires, residue on top once phase 2 ends
  let held = v(xcmp.held_p) - v(xcmp.held_n)
  let vd = v(vcmd) - v(xr)
  let tx = v(top) - v(xr)
  let t_read = t_strobe - 0.5n
  meas tran held_read find held at=$&t_read
  meas tran vd_read find vd at=$&t_read
  let t_rest = (t_p2_off + t_p1_on)/2
  meas tran residue find tx at=$&t_rest
  let t_o = t_p1_off + 0.5n
  let t_h = t_hold - 0.3n
  let rv = v(ref) - v(vcmd)
  meas tran tx_open find tx at=$&t_o
  meas tran tx_h find tx at=$&t_h
  meas tran rv_h find rv at=$&t_h
  meas tran vd_h find vd at=$&t_h
  setplot $store
  let q_run[k] = -{$tranplot}.q_cycle
  let held_run[k] = {$tranplot}.held_read
  let vd_run[k] = {$tranplot}.vd_read
  if k eq 1
    let hold_after_open_ns = ({$tranplot}.t_hold - {$tranplot}.t_p1_off)*1e9
    let phase2_after_hold_ns = ({$tranplot}.t_p2_on - {$tranplot}.t_hold)*1e9
    let strobe_after_hold_ns = ({$tranplot}.t_strobe - {$tranplot}.t_hold)*1e9
    let residue_mv = {$tranplot}.residue*1e3
    let q_p1_off_fc = -{$tranplot}.q_p1_off*1e15
    let q_p2_on_fc = -{$tranplot}.q_p2_on*1e15
    let q_p2_off_fc = -{$tranplot}.q_p2_off*1e15
    let q_p1_on_fc = -{$tranplot}.q_p1_on*1e15
  end
  destroy $tranplot
  let k = k + 1
end

* charge per cycle at the balance against the balance equation's csw times vd
let q_balance = q_run[0] - held_run[0]*(q_run[1] - q_run[0])/(held_run[1] - held_run[0])
let error_pct = (q_balance/(csw*vd_run[0]) - 1)*100
let drawn_pct = (csw_drawn/csw - 1)*100
let held_per_pct_mv = (held_run[1] - held_run[0])*1e3
echo "error_pct = $&error_pct"
echo "drawn_pct = $&drawn_pct"
echo "held_per_pct_mv = $&held_per_pct_mv"
echo "residue_mv = $&residue_mv"
echo "hold_after_open_ns = $&hold_after_open_ns"
echo "phase2_after_hold_ns = $&phase2_after_hold_ns"
echo "strobe_after_hold_ns = $&strobe_after_hold_ns"
echo "q_p1_off_fc = $&q_p1_off_fc"
echo "q_p2_on_fc = $&q_p2_on_fc"
echo "q_p2_off_fc = $&q_p2_off_fc"
echo "q_p1_on_fc = $&q_p1_on_fc"
.endc
.end
