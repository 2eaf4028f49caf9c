comparator decision on held inputs, ramp, ripple and slope
.include cells/comparator.sp

.param vcmd = {vdd/2 + 0.15}
.param ripple_ua = 21u
.param slope_ua = 3.3u

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* hold from 50 ns to 103.5 ns, strobe from 55 ns to 94 ns, every 100 ns
vhold hold_src 0 pulse(0 {vdd} 49.5n 1n 1n 52.5n 100n)
rhold hold_src hold 50
vstrobe strobe_src 0 pulse(0 {vdd} 54.5n 1n 1n 38.5n 100n)
rstrobe strobe_src strobe 50

* three segments of 26 cycles (plain, ripple, slope), each holding -3 mV for two cycles and then
* ramping to +3 mV at the hold instants, then eight cycles alternating by 40 mV; the slope segment
* sits 1.5 mV higher because S is sampled early while it rises
bdiff diff 0 v = time < 7800n ? -3m + 1.5m * (time > 5200n) + 6m * max(time - 2600n * floor(time / 2600n) - 250n, 0) / 2300n :
+ 40m * (1 - 2 * (floor(time / 100n) - 2 * floor(time / 200n)))

* ripple of about 80 mV while held, alternating in sign; the falling pulse is scaled by 0.8177
* so that S is back at its base by 90 ns with R_sc and Cavg below
bripple ripple 0 v = (time > 2600n && time < 5200n) ? {ripple_ua} * (1 - 2 * (floor(time / 100n) - 2 * floor(time / 200n))) * (
+ (time - 100n * floor(time / 100n) > 52n && time - 100n * floor(time / 100n) < 70n) -
+ (time - 100n * floor(time / 100n) > 72n && time - 100n * floor(time / 100n) < 90n) * 0.8177 ) : 0

* S rising at 0.75 mV/ns through the hold instant and falling back late in the cycle
bslope slope 0 v = (time > 5200n && time < 7800n) ? {slope_ua} * (
+ (time - 100n * floor(time / 100n) > 30n && time - 100n * floor(time / 100n) < 70n) -
+ (time - 100n * floor(time / 100n) > 87.4n) - (time - 100n * floor(time / 100n) < 27.4n) ) : 0

* node S: Cavg and R_sc (estimates) with the replica current disturbances
bsrc s_src 0 v = {vcmd} + v(diff)
rsc s_src inp 22.5k
cavg inp 0 4.4p
binject 0 inp i = v(ripple) + v(slope)

* VCMD from the divider tap and its filter
vinn inn_src 0 {vcmd}
rinn inn_src inn 28k
cinn inn 0 22p

xdut inp inn hold strobe VDDA out VDDA VDDD 0 comparator
* estimated input of a 1.2 V standard cell
cload out 0 5f

.control
set num_threads=1
option method=trap
save v(out) v(strobe) v(inp) v(inn) v(VDDA) v(VDDD) i(vdda)
tran 0.1n 8600n 0 0.1n

let level = v(vddd)[0] / 2
let valid = 1
let flips = vector(3) * 0
let trip = vector(3) * 0
let previous = 0
let last = 0
let k = 0
while k < 78
  let segment = floor(k / 26)
  let t_hold = 50n + 100n * k
  let t_read = 99.5n + 100n * k
  let t_valid = 70n + 100n * k
  * extrapolate to the hold instant from 3 ns and 1 ns before it, leaving out the kick of the hold edge
  let t_early = t_hold - 3n
  let t_late = t_hold - 1n
  meas tran p_early find v(inp) at=$&t_early
  meas tran n_early find v(inn) at=$&t_early
  meas tran p_late find v(inp) at=$&t_late
  meas tran n_late find v(inn) at=$&t_late
  meas tran out_read find v(out) at=$&t_read
  meas tran out_valid find v(out) at=$&t_valid
  let d_hold = 1.5 * (p_late - n_late) - 0.5 * (p_early - n_early)
  let decision = out_read gt level
  if (out_valid gt level) ne decision
    let valid = 0
  end
  if k - 26 * segment gt 2
    if decision ne last
      let flips[segment] = flips[segment] + 1
      let trip[segment] = (d_hold + previous) / 2
    end
  end
  let last = decision
  let previous = d_hold
  let k = k + 1
end

let half_vdd = v(vdda)[0] / 2
meas tran t_strobe_fall when v(strobe)=$&half_vdd rise=86
meas tran t_out_fall when v(out)=$&level fall=1 td=$&t_strobe_fall
meas tran t_strobe_rise when v(strobe)=$&half_vdd rise=85
meas tran t_out_rise when v(out)=$&level rise=1 td=$&t_strobe_rise
meas tran idda avg i(vdda) from=100n to=2600n

let trip_mv = trip[0] * 1e3
let ripple_trip_mv = trip[1] * 1e3
let slope_trip_mv = trip[2] * 1e3
let monotonic = (flips[0] eq 1) and (flips[1] eq 1) and (flips[2] eq 1)
let follows_held = monotonic and (abs(trip[1] - trip[0]) lt 0.3m)
let aperture_ns = (trip[0] - trip[2]) / 0.75m
let delay_ns = max(t_out_fall - t_strobe_fall, t_out_rise - t_strobe_rise) * 1e9
let idd_ua = -idda * 1e6
echo "trip_mv = $&trip_mv"
echo "ripple_trip_mv = $&ripple_trip_mv"
echo "slope_trip_mv = $&slope_trip_mv"
echo "monotonic = $&monotonic"
echo "follows_held = $&follows_held"
echo "aperture_ns = $&aperture_ns"
echo "valid_15ns = $&valid"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
