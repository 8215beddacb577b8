ota steer: push at the clamp, wake, return ratio and start-up of the clamp steering loop
.include $ROOT/cells/ota_bias.spice
.include $ROOT/cells/ota_clamp.spice
.include $ROOT/cells/ota_steer.spice
.include $ROOT/cells/ota_output.spice

* supplies, the steering block on a supply of its own
vdd vdd 0 {vdd}
vdd_steer vdd_steer 0 {vdd}
vss vss 0 0
ven en 0 dc {vdd} pwl(0 0 {ton} 0 {ton + 1n} {vdd})
ib vdd ibias 10u
vcm vcm 0 0.6

* bias, steering loop with a probe in its replica's gate line, and the mirrors
xbias ibias en enb vbn vbp vbc vdd vss ota_bias
xsteer iclamp iclamp_probe vbp vbn vcm en enb vdd_steer vss ota_steer
vprobe iclamp iclamp_probe dc 0 ac {probe_v}
iprobe 0 iclamp dc 0 ac {probe_i}
xclamp adapt_p adapt_n vboost_p vboost_n iclamp vbp vbn enb vdd vss ota_clamp
iin adapt_p 0 10u

* output stage pushing into 0.6 V, and a twin without push for the source current
xout o1 o1x out vbp vbc vboost_p vboost_n en vdd vss ota_output
xtwin o1 o1x twin vbp vbc vss vboost_n en vdd vss ota_output
vo1 o1 0 0
vo1x o1x 0 0.6
vout out 0 0.6
vtwin twin 0 0.6

.param ton=100n probe_v=0 probe_i=0 wake_rail=0
.ic v(iclamp)={wake_rail*vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1

* push at the clamp
op
let push_clamp_ua = (i(vout) - i(vtwin))*1e6
let iclamp_v = v(iclamp)
echo "push_clamp_ua = $&push_clamp_ua"
echo "iclamp_v = $&iclamp_v"

* return ratio, Tian's voltage then current injection
alterparam probe_v=1
reset
ac dec 20 100 1g
let vx = v(iclamp)
let ix = i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 100 1g
let vy = v(iclamp)
let iy = i(vprobe)
alterparam probe_i=0
let ret = -1/(1 - 1/(2*(ac1.ix*vy - ac1.vx*iy) + ac1.vx + iy))
let ret_mag = mag(ret)
let ret_phase = 180*unwrap(cph(ret))/pi
let steer_return = real(ret[0])
echo "steer_return = $&steer_return"

* Preset each measure: a failed one keeps its old value.
let fc = -1
meas ac fc when ret_mag=1 fall=1
if fc > 0
  let phase_c = 1e30
  meas ac phase_c find ret_phase at=fc
  let steer_ugb_mhz = fc/1e6
  echo "steer_ugb_mhz = $&steer_ugb_mhz"
  if phase_c < 1e30
    let steer_pm_deg = 180 + phase_c
    echo "steer_pm_deg = $&steer_pm_deg"
  else
    echo "steer: no phase at the crossover"
  end
else
  echo "steer: the return ratio never falls through 1"
end

* start-up from en, clamp gate parked low
reset
save i(vout) i(vtwin) i(vdd_steer) v(iclamp)
tran 1n 3u
let push = (i(vout) - i(vtwin))*1e6
let iq = -i(vdd_steer)*1e6
let push_end = -1e30
let iq_end = -1e30
meas tran push_end avg push from=2.5u to=3u
meas tran iq_end avg iq from=2.5u to=3u
if iq_end > -1e30
  let iq_steer_ua = iq_end
  echo "iq_steer_ua = $&iq_steer_ua"
else
  echo "steer: no quiescent current"
end
let band = abs(push - push_end) - 0.1*abs(push_end)
let t_in = -1
meas tran t_in when band=0 cross=last
if t_in > 100n
  let steer_start_ns = (t_in - 100.5n)*1e9
  echo "steer_start_ns = $&steer_start_ns"
else
  echo "steer: the push never enters its 10 % band"
end

* wake with the clamp gate at either rail
alterparam ton=0
alterparam wake_rail=0
reset
save i(vout) i(vtwin) v(iclamp)
tran 1n 1.1u
let push = (i(vout) - i(vtwin))*1e6
let wake_low = -1e30
meas tran wake_low find push at=1.0005u
if wake_low > -1e30
  let push_wake_low_ua = wake_low
  echo "push_wake_low_ua = $&push_wake_low_ua"
else
  echo "steer: no push at the low wake"
end

alterparam wake_rail=1
reset
save i(vout) i(vtwin) v(iclamp)
tran 1n 1.1u
let push = (i(vout) - i(vtwin))*1e6
let wake_high = -1e30
meas tran wake_high find push at=1.0005u
if wake_high > -1e30
  let push_wake_high_ua = wake_high
  echo "push_wake_high_ua = $&push_wake_high_ua"
else
  echo "steer: no push at the high wake"
end
.endc
.end
