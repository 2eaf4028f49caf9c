reference divider levels, tap resistance and noise
.include cells/vref.sp

vdda vdda 0 dc {vdd} ac 1
xdut vcm vcmd vdda 0 vref

* estimated loads, gbuf and replica gates with their wiring
cvcm vcm 0 0.5p
cvcmd vcmd 0 0.5p

* test currents for the tap resistance, idle in normal use
itest_cm 0 vcm 0
itest_cd 0 vcmd 0
bkelvin kelvin 0 v = temper + 273.15

.control
set num_threads=1

op
let vcm = v(vcm)
let vcmd = v(vcmd)
let vd_mv = (vcmd - vcm)*1e3
let power_uw = abs(i(vdda))*v(vdda)*1e6
let kelvin = v(kelvin)
print vcm vcmd vd_mv power_uw
set store = $curplot

* tap resistances, 1 uA into each tap in turn
alter itest_cm dc = 1u
op
set opplot = $curplot
setplot $store
let r_vcm_kohm = ({$opplot}.v(vcm) - vcm)/1e-6/1e3
alter itest_cm dc = 0
alter itest_cd dc = 1u
op
set opplot = $curplot
setplot $store
let r_vcmd_kohm = ({$opplot}.v(vcmd) - vcmd)/1e-6/1e3
alter itest_cd dc = 0
print r_vcm_kohm r_vcmd_kohm

* output noise, 10 kHz to 5 MHz, and its density at 10 kHz against 4kTR of the tap
noise v(vcm) vdda dec 50 10k 5meg
set total = $curplot
setplot previous
set spectrum = $curplot
setplot $store
let noise_vcm_uvrms = {$total}.onoise_total*1e6
let vcm_density_ratio = {$spectrum}.onoise_spectrum[0]/sqrt(4*1.380649e-23*kelvin*r_vcm_kohm*1e3)
noise v(vcmd) vdda dec 50 10k 5meg
set total = $curplot
setplot previous
set spectrum = $curplot
setplot $store
let noise_vcmd_uvrms = {$total}.onoise_total*1e6
let vcmd_density_ratio = {$spectrum}.onoise_spectrum[0]/sqrt(4*1.380649e-23*kelvin*r_vcmd_kohm*1e3)
print noise_vcm_uvrms noise_vcmd_uvrms vcm_density_ratio vcmd_density_ratio
.endc
.end
