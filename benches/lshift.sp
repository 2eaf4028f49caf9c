level shifter delays, 1.2 V logic to VDDA
.include cells/lshift.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsrc src 0 pwl(0 0 20n 0 21n {vddd} 120n {vddd} 121n 0)
rsrc src in 50

xdut in out outb vdda vddd 0 lshift

* estimated load
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
tran 0.02n 250n

meas tran vdda_level find v(vdda) at=1n
meas tran vddd_level find v(vddd) at=1n
let vin_mid = vddd_level/2
let vout_mid = vdda_level/2
meas tran t_in_rise when v(in)=vin_mid rise=1
meas tran t_in_fall when v(in)=vin_mid fall=1
meas tran t_out_rise when v(out)=vout_mid rise=1
meas tran t_out_fall when v(out)=vout_mid fall=1
meas tran t_outb_fall when v(outb)=vout_mid fall=1
meas tran t_outb_rise when v(outb)=vout_mid rise=1
let rise_ns = (t_out_rise - t_in_rise)*1e9
let fall_ns = (t_out_fall - t_in_fall)*1e9
let outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
let in_peak_ua = vecmax(abs(i(vsrc)))*1e6

* idle supply current, with the input held high and then low
meas tran iq_high_vdda avg i(vdda) from=80n to=118n
meas tran iq_high_vddd avg i(vddd) from=80n to=118n
meas tran iq_low_vdda avg i(vdda) from=200n to=250n
meas tran iq_low_vddd avg i(vddd) from=200n to=250n
let idle_na = (abs(iq_high_vdda) + abs(iq_high_vddd) + abs(iq_low_vdda) + abs(iq_low_vddd))*1e9
print rise_ns fall_ns outb_fall_ns outb_rise_ns in_peak_ua idle_na
.endc
.end
