cc1 and cc2 at the bias that calibration sets: rx search, headroom, overdrive, output phase
.include cells/cc_core.sp
.include cells/cc1.sp
.include cells/cc2.sp
.include cells/gbuf.sp

* supplies; the bias stands in for one bias_dac output
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vhalf halfref 0 {vdd/2}
vseg seg 0 0
iib1 ib1 0 0
rib1 ib1 0 10meg
cib1 ib1 0 1p
iib2 ib2 0 0
rib2 ib2 0 10meg
cib2 ib2 0 1p

* cc1: vin from 500 ohm, x held at vcm as n1 holds it
vs1 vs1 vcm dc 0 ac 1
rin1 vs1 y1 500
vx1 x1 vcm 0
xc1 y1 x1 ib1 seg notch hp1 vdda 0 cc1
vmno notch notchl 0
rno notchl halfref 1k
cno notchl halfref 0.5p
vmh1 hp1 hp1l 0
rh1 hp1l halfref 1k
ch1 hp1l halfref 0.5p

* cc2: y driven as n2, x on its own ground buffer, outputs into the next stage's loads
vs2 y2 vcm dc 0 ac 0
xc2 y2 x2 ib2 seg gb2 n1 lp hp2 vdda 0 cc2
xg2 vcm x2s x2s gb2 vdda 0 gbuf
vx2 x2s x2 0
vmn1 n1 halfref 0
vmlp lp lpl 0
rlp lpl halfref 1k
clp lpl halfref 0.5p
vmh2 hp2 hp2l 0
rh2 hp2l halfref 1k
ch2 hp2l halfref 0.5p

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
alter iib2 dc = $&ib

* phase of each output against its conveyor's x current at 5 mhz
alter vs2 ac = 1
ac lin 1 5meg 5meg
set acp = $curplot
setplot $store
* each ratio is taken with the sign that makes it positive at low frequency
let ph_cc1_notch = 180/pi*cph({$acp}.i(vmno)/{$acp}.i(vx1))
let ph_cc1_hp = 180/pi*cph(-{$acp}.i(vmh1)/{$acp}.i(vx1))
let ph_cc2_n1 = 180/pi*cph(-{$acp}.i(vmn1)/{$acp}.i(vx2))
let ph_cc2_lp = 180/pi*cph(-{$acp}.i(vmlp)/{$acp}.i(vx2))
let ph_cc2_hp = 180/pi*cph({$acp}.i(vmh2)/{$acp}.i(vx2))
let ph_cc2_x = 180/pi*cph({$acp}.i(vx2)/{$acp}.v(y2))
let gain_cc2_n1 = mag({$acp}.i(vmn1)/{$acp}.i(vx2))
let gain_cc2_lp = mag({$acp}.i(vmlp)/{$acp}.i(vx2))
let gain_cc2_hp = mag({$acp}.i(vmh2)/{$acp}.i(vx2))
let rx_cc2_5meg = mag({$acp}.v(y2)/{$acp}.i(vx2))
ac lin 1 10k 10k
set acp = $curplot
setplot $store
let gain_cc2_n1_lf = mag({$acp}.i(vmn1)/{$acp}.i(vx2))
let rx_cc2_lf = mag({$acp}.v(y2)/{$acp}.i(vx2))
alter vs2 ac = 0
print gain_cc2_n1 gain_cc2_lp gain_cc2_hp gain_cc2_n1_lf rx_cc2_5meg rx_cc2_lf
print ph_cc1_notch ph_cc1_hp ph_cc2_n1 ph_cc2_lp ph_cc2_hp ph_cc2_x

* saturation margin (vds - vdsat) of every active device at vin = vcm -+ 0.2 v
* switches, clamps and the seg inverter work in triode; the idle half units and slice are off
set pm = ( xp2d xp2k xn4s xp2c xp2ck xn2s xp4a xp4ak xo1p xo1pk xo2p xo2pk xcore.xpa xcore.xm3a xcore.xm4a )
set nm = ( xn4d xn4k xp2s xn4c xn4ck xn2a xn2ak xp4s xo1n xo1nk xo2n xo2nk xcore.xna xcore.xm1a xcore.xm2a )
if seg > 0
  set ps = ( xcore.xpbb xcore.xm3b xcore.xm4b )
  set ns = ( xcore.xnbb xcore.xm1b xcore.xm2b )
else
  set ps = ( xcore.xpba )
  set ns = ( xcore.xnba )
end
set pcc2 = ( xo3p xo3pk xpg )
set ncc2 = ( xo3n xo3nk )
let margin_mv = 1e4
foreach sw -0.2 0.2
  alter vs1 dc = $sw
  alter vs2 dc = $sw
  op
  setplot $store
  foreach cc xc1 xc2
    foreach d $pm
      let m = @n.{$cc}.{$d}.nsg13_hv_pmos[vsat]*1e3
      if m < margin_mv
        let margin_mv = m
        echo "# least so far: $cc $d at $sw, $&m mV"
      end
    end
    foreach d $nm
      let m = @n.{$cc}.{$d}.nsg13_hv_nmos[vsat]*1e3
      if m < margin_mv
        let margin_mv = m
        echo "# least so far: $cc $d at $sw, $&m mV"
      end
    end
    foreach d $ps
      let m = @n.{$cc}.{$d}.nsg13_hv_pmos[vsat]*1e3
      if m < margin_mv
        let margin_mv = m
        echo "# least so far: $cc $d at $sw, $&m mV"
      end
    end
    foreach d $ns
      let m = @n.{$cc}.{$d}.nsg13_hv_nmos[vsat]*1e3
      if m < margin_mv
        let margin_mv = m
        echo "# least so far: $cc $d at $sw, $&m mV"
      end
    end
  end
  foreach d $pcc2
    let m = @n.xc2.{$d}.nsg13_hv_pmos[vsat]*1e3
    if m < margin_mv
      let margin_mv = m
      echo "# least so far: xc2 $d at $sw, $&m mV"
    end
  end
  foreach d $ncc2
    let m = @n.xc2.{$d}.nsg13_hv_nmos[vsat]*1e3
    if m < margin_mv
      let margin_mv = m
      echo "# least so far: xc2 $d at $sw, $&m mV"
    end
  end
  * overdrive of m2 and m4 of cc1 where each carries its least current
  if $sw < 0
    let m2_vgt_mv = @n.xc1.xcore.xm2a.nsg13_hv_nmos[vgt]*1e3
  else
    let m4_vgt_mv = @n.xc1.xcore.xm4a.nsg13_hv_pmos[vgt]*1e3
  end
end
print margin_mv m2_vgt_mv m4_vgt_mv ib_ua
.endc
.end
