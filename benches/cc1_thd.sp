cc1 alone at the bias that calibration sets: harmonics of its x current and of its hp output
.include cells/cc_core.sp
.include cells/cc1.sp

* supplies; the bias stands in for one bias_dac output
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vhalf halfref 0 {vdd/2}
vseg seg 0 0
iib1 ib1 0 0
rib1 ib1 0 10meg
cib1 ib1 0 1p

* cc1: vin from 500 ohm
* x held at vcm through the inductance that n1 shows well below f0 (c2 rx^2, 155 uh)
vs1 vs1 vcm dc 0 ac 1 sin(0 0.2 500k 0)
rin1 vs1 y1 500
vx1 x1 xl 0
lx1 xl vcm 155u
xc1 y1 x1 ib1 seg notch hp1 vdda 0 cc1
vmno notch notchl 0
rno notchl halfref 1k
cno notchl halfref 0.5p
vmh1 hp1 hp1l 0
rh1 hp1l halfref 1k
ch1 hp1l halfref 0.5p


* one capacitor unit of the core, for the corner of cap_cmim
xcu cu 0 cap_cmim w=27.2u l=27.2u
vcu cu 0 dc 0 ac 0

.control
* rx0 is the calibrated rx at tt; calibration scales it with cap_cmim, as csw does
let rx0 = 3400
let iseg = 19.0e-6
set store = $curplot
op
set opp = $curplot
setplot $store
let vsup = {$opp}.v(vdda)
alter vcu ac = 1
alter vs1 ac = 0
ac lin 1 1meg 1meg
set acp = $curplot
setplot $store
let cunit = abs(imag({$acp}.i(vcu)))/(2*pi*1e6)
let ck = cunit/(27.2*27.2*1.5e-15 + 4*27.2*0.04e-15)
let rx_target = rx0/ck
alter vcu ac = 0
alter vs1 ac = 1

* seg as the search decides it: seg 1 when seg 0 at code 106 (19.0 ua) cannot reach the target
alter iib1 dc = $&iseg
ac lin 1 10k 10k
set acp = $curplot
setplot $store
let rx_seg0_at_iseg = 1/mag({$acp}.i(vx1))
let seg = 0
if rx_seg0_at_iseg > rx_target
  let seg = 1
end

* bias for the target rx at each seg, 16 halvings of the span
foreach s 0 1
  let segv = $s*vsup
  alter vseg dc = $&segv
  let lo = 2e-6
  let hi = 50e-6
  let k = 0
  while k < 16
    let mid = sqrt(lo*hi)
    alter iib1 dc = $&mid
    ac lin 1 10k 10k
    set acp = $curplot
    setplot $store
    let rx = 1/mag({$acp}.i(vx1))
    destroy $acp
    if rx > rx_target
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let ib_seg{$s}_ua = mid*1e6
end
print ck rx_target seg ib_seg0_ua ib_seg1_ua

* the rest at the chosen seg and its bias
let segv = seg*vsup
alter vseg dc = $&segv
let ib = 1e-6*ib_seg0_ua
if seg > 0
  let ib = 1e-6*ib_seg1_ua
end
let ib_ua = ib*1e6
* dac code of that bias, 84 fixed units of 0.1 ua below code 0
let code = (ib - 8.4e-6)/0.1e-6
print ib_ua code
alter iib1 dc = $&ib

* 200 mv at 500 khz, two periods after 0.5 us of settling
tran 2n 4.5u 0.5u 2n
linearize i(vx1) i(vmh1)
let n = length(time)
let tt = time[0,n-2]
let w = 2*pi*500e3
let ix = i(vx1)[0,n-2]
let ih = i(vmh1)[0,n-2]
let a1 = sqrt(mean(ix*cos(w*tt))^2 + mean(ix*sin(w*tt))^2)
let a2 = sqrt(mean(ix*cos(2*w*tt))^2 + mean(ix*sin(2*w*tt))^2)
let a3 = sqrt(mean(ix*cos(3*w*tt))^2 + mean(ix*sin(3*w*tt))^2)
let a4 = sqrt(mean(ix*cos(4*w*tt))^2 + mean(ix*sin(4*w*tt))^2)
let a5 = sqrt(mean(ix*cos(5*w*tt))^2 + mean(ix*sin(5*w*tt))^2)
let b1 = sqrt(mean(ih*cos(w*tt))^2 + mean(ih*sin(w*tt))^2)
let b2 = sqrt(mean(ih*cos(2*w*tt))^2 + mean(ih*sin(2*w*tt))^2)
let b3 = sqrt(mean(ih*cos(3*w*tt))^2 + mean(ih*sin(3*w*tt))^2)
let b4 = sqrt(mean(ih*cos(4*w*tt))^2 + mean(ih*sin(4*w*tt))^2)
let b5 = sqrt(mean(ih*cos(5*w*tt))^2 + mean(ih*sin(5*w*tt))^2)
let ix_hd2_pct = 100*a2/a1
let ix_hd3_pct = 100*a3/a1
let ix_thd_pct = 100*sqrt(a2^2 + a3^2 + a4^2 + a5^2)/a1
let hp_hd2_pct = 100*b2/b1
let hp_hd3_pct = 100*b3/b1
let hp_thd_pct = 100*sqrt(b2^2 + b3^2 + b4^2 + b5^2)/b1
print ix_hd2_pct ix_hd3_pct ix_thd_pct hp_hd2_pct hp_hd3_pct hp_thd_pct
.endc
.end
