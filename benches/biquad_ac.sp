biquad at the bias that calibration sets: f0, q, stopband, response error, power, capacitance on n1 and n2
.include cells/cc_core.sp
.include cells/cc1.sp
.include cells/cc2.sp
.include cells/cc3.sp
.include cells/gbuf.sp
.include cells/biquad_core.sp
.include layout/biquad_core_wells.sp
.include cells/biquad.sp

* supplies; each bias stands in for one bias_dac output
vdda vdda 0 {vdd}
vddr vddr 0 {vdd}
vcm vcm 0 {vdd/2}
vhalf halfref 0 {vdd/2}
vseg seg 0 0
iib1 ib1 0 0
rib1 ib1 0 10meg
cib1 ib1 0 1p
iib2 ib2 0 0
rib2 ib2 0 10meg
cib2 ib2 0 1p
iib3 ib3 0 0
rib3 ib3 0 10meg
cib3 ib3 0 1p
iibr ibr 0 0
ribr ibr 0 10meg
cibr ibr 0 1p

* vin from 500 ohm, outputs into the next stage's loads
vsrc vs vcm dc 0 ac 1
rin vs vin 500
xdut vin vcm lp bp hp notch ib1 ib2 ib3 seg vdda 0 biquad
vmlp lp lpl 0
rlp lpl halfref 1k
clp lpl halfref 0.5p
vmbp bp bpl 0
rbp bpl halfref 1k
cbp bpl halfref 0.5p
vmhp hp hpl 0
rhp hpl halfref 1k
chp hpl halfref 0.5p
vmno notch notchl 0
rno notchl halfref 1k
cno notchl halfref 0.5p

* rx probe, a copy of cc2's input with its ground buffer, as the replica sees it
vry ry vcm dc 0 ac 0
xrc ry rxx ibr seg gbr rn1 rlp rhp vddr 0 cc2
xrg vcm rxs rxs gbr vddr 0 gbuf
vrx rxs rxx 0
vrn1 rn1 halfref 0
vrlp rlp halfref 0
vrhp rhp halfref 0

* one capacitor unit of the core, for the corner of cap_cmim
xcu cu 0 cap_cmim w=27.2u l=27.2u
vcu cu 0 dc 0 ac 0

* capacitance probes, idle until the loop is broken with a large capacitor on the other node
iin1 0 xdut.n1 dc 0 ac 0
iin2 0 xdut.n2 dc 0 ac 0
cbk1 xdut.n1 0 1a
cbk2 xdut.n2 0 1a

.control
let rx0 = 3400
let iseg = 19.0e-6
set store = $curplot
op
set opp = $curplot
setplot $store
let vsup = {$opp}.v(vdda)
alter vsrc ac = 0
alter vcu ac = 1
ac lin 1 1meg 1meg
set acp = $curplot
setplot $store
let cunit = abs(imag({$acp}.i(vcu)))/(2*pi*1e6)
let ck = cunit/(27.2*27.2*1.5e-15 + 4*27.2*0.04e-15)
let rx_target = rx0/ck
alter vcu ac = 0

* seg as the search decides it, then the bias for the target rx, 16 halvings
alter vry ac = 1
alter iibr dc = $&iseg
ac lin 1 10k 10k
set acp = $curplot
setplot $store
let rx_seg0_at_iseg = 1/mag({$acp}.i(vrx))
let seg = 0
if rx_seg0_at_iseg > rx_target
  let seg = 1
end
let segv = seg*vsup
alter vseg dc = $&segv
let lo = 2e-6
let hi = 50e-6
let k = 0
while k < 16
  let mid = sqrt(lo*hi)
  alter iibr dc = $&mid
  ac lin 1 10k 10k
  set acp = $curplot
  setplot $store
  let rx = 1/mag({$acp}.i(vrx))
  destroy $acp
  if rx > rx_target
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
alter vry ac = 0
let ib_ua = mid*1e6
let code = (mid - 8.4e-6)/0.1e-6
alter iib1 dc = $&mid
alter iib2 dc = $&mid
alter iib3 dc = $&mid
print ck rx_target seg ib_ua code rx

* power of the biquad alone
op
set opp = $curplot
setplot $store
let power_mw = -{$opp}.i(vdda)*vsup*1e3

* passband and stopband, lp against the ideal two-pole response with f0 = 5 mhz and q = 0.7071
alter vsrc ac = 1
ac lin 1 10k 10k
set acp = $curplot
setplot $store
let lp0 = {$acp}.i(vmlp)
ac lin 1 30meg 30meg
set acp = $curplot
setplot $store
let lp30_db = 20*log10(mag({$acp}.i(vmlp)/lp0))
let lp30_ideal_db = -20*log10(sqrt((1 - 36)^2 + (6/0.7071)^2))
let passband_us = mag(lp0)*1e6

* f0 and q from one least-squares fit to lp and bp, 1 to 10 mhz (levy's linearization):
* lp d = a with a from 10 khz, bp d = c s, d = 1 + beta s + alpha s^2, s in units of 5 mhz
ac dec 40 1meg 10meg
set acp = $curplot
setplot $store
let sn = j(real({$acp}.frequency)/5e6)
let lpv = {$acp}.i(vmlp)/mag(lp0)
let bpv = {$acp}.i(vmbp)/vecmax(mag({$acp}.i(vmbp)))
let ya = lp0/mag(lp0) - lpv
let yb = -bpv
let pa = sn*sn*lpv
let pb = sn*lpv
let qa = sn*sn*bpv
let qb = sn*bpv
let qc = -sn
let m11 = mean(real(pa)^2 + imag(pa)^2 + real(qa)^2 + imag(qa)^2)
let m12 = mean(real(pa)*real(pb) + imag(pa)*imag(pb) + real(qa)*real(qb) + imag(qa)*imag(qb))
let m13 = mean(real(qa)*real(qc) + imag(qa)*imag(qc))
let m22 = mean(real(pb)^2 + imag(pb)^2 + real(qb)^2 + imag(qb)^2)
let m23 = mean(real(qb)*real(qc) + imag(qb)*imag(qc))
let m33 = mean(real(qc)^2 + imag(qc)^2)
let v1 = mean(real(pa)*real(ya) + imag(pa)*imag(ya) + real(qa)*real(yb) + imag(qa)*imag(yb))
let v2 = mean(real(pb)*real(ya) + imag(pb)*imag(ya) + real(qb)*real(yb) + imag(qb)*imag(yb))
let v3 = mean(real(qc)*real(yb) + imag(qc)*imag(yb))
let det = m11*(m22*m33 - m23*m23) - m12*(m12*m33 - m23*m13) + m13*(m12*m23 - m22*m13)
let alpha = (v1*(m22*m33 - m23*m23) - m12*(v2*m33 - m23*v3) + m13*(v2*m23 - m22*v3))/det
let beta = (m11*(v2*m33 - v3*m23) - v1*(m12*m33 - m23*m13) + m13*(m12*v3 - v2*m13))/det
let f0_mhz = 5/sqrt(alpha)
let q = sqrt(alpha)/beta

* worst vector error of the four outputs against the ideal biquad, 0.5 to 15 mhz, gain from lp at 10 khz
ac dec 40 0.5meg 15meg
set acp = $curplot
setplot $store
let g = real(lp0)
let x = real({$acp}.frequency)/5e6
let sn = j(x)
let d = sn*sn + sn/0.7071 + 1
let e_lp = vecmax(mag({$acp}.i(vmlp) - g/d))
let e_bp = vecmax(mag({$acp}.i(vmbp) + g*(sn/0.7071)/d))
let e_hp = vecmax(mag({$acp}.i(vmhp) - g*sn*sn/d))
let e_no = vecmax(mag({$acp}.i(vmno) + g*(1 + sn*sn)/d))
let resp_err_pct = 100*e_lp/abs(g)
if e_bp > e_lp
  let resp_err_pct = 100*e_bp/abs(g)
end
if e_hp > e_bp
  if e_hp > e_lp
    let resp_err_pct = 100*e_hp/abs(g)
  end
end
if e_no*100/abs(g) > resp_err_pct
  let resp_err_pct = 100*e_no/abs(g)
end
print f0_mhz q lp30_db lp30_ideal_db resp_err_pct passband_us power_mw

* capacitance on n1 and n2 besides cmim at 1 mhz, each with the other node held by 1 uf, vin still
alter vsrc ac = 0
let c1_cmim = 5*cunit
let c2_cmim = 12*cunit
foreach s 0 1
  let sv = $s*vsup
  alter vseg dc = $&sv
  alter cbk2 = 1u
  alter iin1 ac = 1
  ac lin 1 1meg 1meg
  set acp = $curplot
  setplot $store
  let cpar_n1_seg{$s}_ff = (imag(1/{$acp}.v(xdut.n1))/(2*pi*1e6) - c1_cmim)*1e15
  alter iin1 ac = 0
  alter cbk2 = 1a
  alter cbk1 = 1u
  alter iin2 ac = 1
  ac lin 1 1meg 1meg
  set acp = $curplot
  setplot $store
  let cpar_n2_seg{$s}_ff = (imag(1/{$acp}.v(xdut.n2))/(2*pi*1e6) - c2_cmim)*1e15
  alter iin2 ac = 0
  alter cbk1 = 1a
end
let share_n1_pct = 100e-15*cpar_n1_seg1_ff/c1_cmim
let share_n2_pct = 100e-15*cpar_n2_seg1_ff/c2_cmim
if seg < 1
  let share_n1_pct = 100e-15*cpar_n1_seg0_ff/c1_cmim
  let share_n2_pct = 100e-15*cpar_n2_seg0_ff/c2_cmim
end
let share_mean_pct = (share_n1_pct + share_n2_pct)/2
let seg_step_pct = 50e-15*((cpar_n1_seg1_ff - cpar_n1_seg0_ff)/c1_cmim + (cpar_n2_seg1_ff - cpar_n2_seg0_ff)/c2_cmim)
print cpar_n1_seg0_ff cpar_n1_seg1_ff cpar_n2_seg0_ff cpar_n2_seg1_ff share_n1_pct share_n2_pct share_mean_pct seg_step_pct
.endc
.end
