bias dac code sweep, settling and power
.include cells/lshift.sp
.include cells/bias_dac.sp

.options method=gear

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference input
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* code bits through 50 ohm, in the transient the msb steps 0 to 64 and back, then every bit rises
vb6 s6 0 dc 0 pwl(0 0 100n 0 101n {vddd} 700n {vddd} 701n 0 1300n 0 1301n {vddd})
vb5 s5 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vb4 s4 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vb3 s3 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vb2 s2 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vb1 s1 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vb0 s0 0 dc 0 pwl(0 0 1300n 0 1301n {vddd})
vbh sh 0 dc 0 pwl(0 0 1u 0)
vbs ss 0 dc 0 pwl(0 0 1u 0)
rb6 s6 b6 50
rb5 s5 b5 50
rb4 s4 b4 50
rb3 s3 b3 50
rb2 s2 b2 50
rb1 s1 b1 50
rb0 s0 b0 50
rbh sh bh 50
rbs ss bs 50

xdut iref b6 b5 b4 b3 b2 b1 b0 bh bs ib1 ib2 ib3 ibr sega vdda vddd 0 bias_dac

* conveyor bias inputs, on their own supply so that power_uw is the dac alone
vload vload 0 {vdd}
vm1 l1 ib1 0
vm2 l2 ib2 0
vm3 l3 ib3 0
vmr lr ibr 0
xl1 l1 l1 vload vload sg13_hv_pmos w=4u l=2u
xl2 l2 l2 vload vload sg13_hv_pmos w=4u l=2u
xl3 l3 l3 vload vload sg13_hv_pmos w=4u l=2u
* ibr carries two units, one a replica cell, so its load and its figures are per cell
xlr lr lr vload vload sg13_hv_pmos w=8u l=2u ng=2

* estimated pin loads, the conveyors' bias mirror gates and wiring
cl1 ib1 0 200f
cl2 ib2 0 200f
cl3 ib3 0 200f
clr ibr 0 400f
csega sega 0 100f

.control
set num_threads=1

* msb step 0 to 64 and back, the slowest, then power at code 127
tran 0.2n 1800n
meas tran high find v(vddd) at=1n
meas tran t_up when v(b6)=high/2 rise=1
meas tran t_down when v(b6)=high/2 fall=1
meas tran final_up avg i(vm1) from=600n to=690n
meas tran final_down avg i(vm1) from=1200n to=1290n
let error_up = abs(i(vm1)/final_up - 1)
let error_down = abs(i(vm1)/final_down - 1)
meas tran settled_up when error_up=0.002 cross=last from=100n to=690n
meas tran settled_down when error_down=0.002 cross=last from=700n to=1290n
let settle_up_ns = (settled_up - t_up)*1e9
let settle_down_ns = (settled_down - t_down)*1e9
let settle_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns))/2
meas tran supply_vdda avg i(vdda) from=1700n to=1790n
meas tran supply_vddd avg i(vddd) from=1700n to=1790n
meas tran level find v(vdda) at=1700n
meas tran pin_iref avg v(iref) from=1700n to=1790n
let power_uw = (abs(supply_vdda)*level + abs(supply_vddd)*high + pin_iref*10e-6)*1e6
print settle_up_ns settle_down_ns settle_ns power_uw
set first = $curplot

* every code at seg 0 and seg 1, one operating point each
setplot new
set store = $curplot
let high = {$first}.high
let i1 = vector(256)*0
let i2 = vector(256)*0
let i3 = vector(256)*0
let ir = vector(256)*0
let vsega = vector(256)*0
let seg = 0
while seg < 2
  let code = 0
  while code < 128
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
    let i1[index] = {$opplot}.vm1#branch
    let i2[index] = {$opplot}.vm2#branch
    let i3[index] = {$opplot}.vm3#branch
    let ir[index] = {$opplot}.vmr#branch/2
    let vsega[index] = {$opplot}.v(sega)
    destroy $opplot
    let code = code + 1
  end
  let seg = seg + 1
end

* range and steps, worst over the four outputs and both seg states
let ib_min_ua = 1e9
let ib_max_ua = 0
let largest_step_lsb = 0
let min_step_lsb = 1e9
let dnl_max_lsb = 0
foreach out i1 i2 i3 ir
  foreach offset 0 128
    let x = {$out}[$offset, $offset + 127]
    let lsb = (x[127] - x[0])/127
    let step = (x[1,127] - x[0,126])/lsb
    let ib_min_ua = (ib_min_ua + vecmin(x)*1e6 - abs(ib_min_ua - vecmin(x)*1e6))/2
    let ib_max_ua = (ib_max_ua + vecmax(x)*1e6 + abs(ib_max_ua - vecmax(x)*1e6))/2
    let largest_step_lsb = (largest_step_lsb + vecmax(step) + abs(largest_step_lsb - vecmax(step)))/2
    let min_step_lsb = (min_step_lsb + vecmin(step) - abs(min_step_lsb - vecmin(step)))/2
    let dnl = vecmax(abs(step - 1))
    let dnl_max_lsb = (dnl_max_lsb + dnl + abs(dnl_max_lsb - dnl))/2
  end
end
let span = ib_max_ua/ib_min_ua
let seg_overlap_pct = (ib_max_ua/(2*ib_min_ua) - 1)*100
let seg_effect_pct = vecmax(abs(i1[128,255]/i1[0,127] - 1))*100

* largest difference between the copies
let high12 = (i1 + i2 + abs(i1 - i2))/2
let high3r = (i3 + ir + abs(i3 - ir))/2
let low12 = (i1 + i2 - abs(i1 - i2))/2
let low3r = (i3 + ir - abs(i3 - ir))/2
let highest = (high12 + high3r + abs(high12 - high3r))/2
let lowest = (low12 + low3r - abs(low12 - low3r))/2
let copy_mismatch_pct = vecmax((highest - lowest)/lowest)*100

let sega_low_v = vecmax(vsega[0,127])
let sega_high_v = vecmin(vsega[128,255])

* half unit at code 64
alter vbs dc = 0
alter vb6 dc = high
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbh dc = high
op
set opplot = $curplot
setplot $store
let half_step_lsb = ({$opplot}.vm1#branch - i1[64])/((i1[127] - i1[0])/127)
destroy $opplot
alter vbh dc = 0

* pin compliance at code 127, ib1 moved from 1.2 V to 2.4 V by its series source
alter vb5 dc = high
alter vb4 dc = high
alter vb3 dc = high
alter vb2 dc = high
alter vb1 dc = high
alter vb0 dc = high
op
let start = v(l1) - 2.5
let stop = v(l1) - 1.1
dc vm1 $&start $&stop 0.01
meas dc pin_low find i(vm1) when v(ib1)=1.2
meas dc pin_high find i(vm1) when v(ib1)=2.4
let compliance_pct = abs(pin_high/pin_low - 1)*100
set opplot = $curplot
setplot $store
let compliance_pct = {$opplot}.compliance_pct

print ib_min_ua ib_max_ua span largest_step_lsb min_step_lsb dnl_max_lsb seg_effect_pct copy_mismatch_pct seg_overlap_pct half_step_lsb compliance_pct sega_low_v sega_high_v
.endc
.end
