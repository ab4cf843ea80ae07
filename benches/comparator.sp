comparator in the reference loop, thresholds from tripgen
.param iref=32n iin=16n
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/tripgen.spice

* supplies ramped as in the converter, the comparator on its own
* the bias tree and thresholds take up to 450 us to settle at ss_cold
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddc vddc 0 dc {vdd} pwl(0 0 10u {vdd})

* trim inputs
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* reference current, and the input copy that sinks from diff
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p
ii diff 0 {iin}

* reference half of the converter
xsteer vdd 0 iref ramp out 0 diff irefc steer
xbias vdd 0 irefc vth_hi_r icmp_i icmp_r bias
xtg vdd 0 vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0 tripgen
vsense_hi vth_hi_r hi_pin 0
vsense_lo vth_lo lo_pin 0
xcmp vddc 0 ramp hi_pin lo_pin out icmp_r comparator

* integrating capacitor as in core
xca ramp 0 cap_cmim w=24u l=24u
xcb ramp 0 cap_cmim w=24u l=24u
xcc ramp 0 cap_cmim w=24u l=24u
xcd ramp 0 cap_cmim w=24u l=24u

* the other comparator's bias diode
xload_i icmp_i icmp_i vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads as in core and top level
xcw_ramp ramp 0 cparasitic c=30f
xcw_out out 0 cparasitic c=10f
xcw_diff diff 0 cparasitic c=20f
xcw_irefc irefc 0 cparasitic c=20f
xcw_hr vth_hi_r 0 cparasitic c=20f

* forcing paths for the static sweeps, open during the transient
vforce force 0 0.3
rforce force ramp 1e15
vforce_hi force_hi 0 0.45
rforce_hi force_hi hi_pin 1e15
vforce_lo force_lo 0 0.3
rforce_lo force_lo lo_pin 1e15
vforce_bias force_bias 0 0.7
rforce_bias force_bias icmp_r 1e15

.control
set num_threads=1
save v(vddc) v(ramp) v(out) v(hi_pin) v(lo_pin) v(icmp_r) i(vddc) i(vsense_hi) i(vsense_lo)
tran 10n 700u 0 20n
let half = 0.5 * v(vddc)[length(v(vddc)) - 1]
set level = $&half

* one period once the thresholds have settled
let t_down1 = -1
let t_up2 = -1
let t_down2 = -1
let t_up3 = -1
meas tran t_down1 when v(out)=$level fall=1 from=500u
meas tran t_up2 when v(out)=$level rise=1 from=$&t_down1
meas tran t_down2 when v(out)=$level fall=1 from=$&t_up2
meas tran t_up3 when v(out)=$level rise=1 from=$&t_down2
if t_down1 < 0 or t_up2 < t_down1 or t_down2 < t_up2 or t_up3 < t_down2
  echo error: missing output edge
  quit 1
end

* delay from the overshoot past the selected threshold, over the slope just before the edge.
* a large offset trips before the ramp reaches the threshold, so a crossing time can miss
let t_before = t_up2 - 0.1u
let t_early = t_up2 - 2.1u
meas tran v_hi_edge find v(hi_pin) at=$&t_before
meas tran ramp_before find v(ramp) at=$&t_before
meas tran ramp_early find v(ramp) at=$&t_early
meas tran ramp_up find v(ramp) at=$&t_up2
let slope_up = (ramp_before - ramp_early) / 2u
let tau_up_us = 1e6 * (ramp_up - v_hi_edge) / slope_up
let t_before_down = t_down2 - 0.1u
let t_early_down = t_down2 - 2.1u
meas tran v_lo_edge find v(lo_pin) at=$&t_before_down
meas tran ramp_before_down find v(ramp) at=$&t_before_down
meas tran ramp_early_down find v(ramp) at=$&t_early_down
meas tran ramp_down find v(ramp) at=$&t_down2
let slope_down = (ramp_before_down - ramp_early_down) / 2u
let tau_down_us = 1e6 * (ramp_down - v_lo_edge) / slope_down
let tau_us = 0.5 * (tau_up_us + tau_down_us)
let t_next = t_up3 - 0.1u
meas tran v_hi_next find v(hi_pin) at=$&t_next
meas tran bias_edge find v(icmp_r) at=$&t_before
let period_us = (t_up3 - t_up2) * 1e6

* supply current over one whole period
meas tran i_period avg i(vddc) from=$&t_up2 to=$&t_up3
let idd_na = -1e9 * i_period

* steady current into the threshold nets over one period, which the off select switch leaks
meas tran i_hi avg i(vsense_hi) from=$&t_up2 to=$&t_up3
meas tran i_lo avg i(vsense_lo) from=$&t_up2 to=$&t_up3
let leak_hi_na = 1e9 * i_hi
let leak_lo_na = 1e9 * i_lo

* charge into the threshold nets at each edge, positive into the comparator, without the leak
let t_start = t_up2 - 0.5u
let t_stop = t_up2 + 5u
meas tran q_lo_up integ i(vsense_lo) from=$&t_start to=$&t_stop
meas tran q_hi_up integ i(vsense_hi) from=$&t_start to=$&t_stop
let t_start = t_down2 - 0.5u
let t_stop = t_down2 + 5u
meas tran q_lo_down integ i(vsense_lo) from=$&t_start to=$&t_stop
meas tran q_hi_down integ i(vsense_hi) from=$&t_start to=$&t_stop
let q_lo_up = q_lo_up - 5.5u * i_lo
let q_hi_up = q_hi_up - 5.5u * i_hi
let q_lo_down = q_lo_down - 5.5u * i_lo
let q_hi_down = q_hi_down - 5.5u * i_hi
let q_lo_up_fc = q_lo_up * 1e15
let q_hi_up_fc = q_hi_up * 1e15
let q_lo_down_fc = q_lo_down * 1e15
let q_hi_down_fc = q_hi_down * 1e15
let kick_fc = max(max(abs(q_lo_up_fc), abs(q_hi_up_fc)), max(abs(q_lo_down_fc), abs(q_hi_down_fc)))

* keep the transient figures across the sweeps
set tau_up_us = $&tau_up_us
set tau_down_us = $&tau_down_us
set tau_us = $&tau_us
set v_hi_edge = $&v_hi_edge
set v_lo_edge = $&v_lo_edge
set period_us = $&period_us
set idd_na = $&idd_na
set q_lo_up_fc = $&q_lo_up_fc
set q_hi_up_fc = $&q_hi_up_fc
set q_lo_down_fc = $&q_lo_down_fc
set q_hi_down_fc = $&q_hi_down_fc
set kick_fc = $&kick_fc
set leak_hi_na = $&leak_hi_na
set leak_lo_na = $&leak_lo_na

* the thresholds must hold from one period to the next
let settle_mv = 1e3 * abs(v_hi_next - v_hi_edge)
if settle_mv > 0.5
  echo error: thresholds not settled in the transient
  quit 1
end
set bias_edge = $&bias_edge

* static trip points with the thresholds and the bias line held at their transient values.
* an operating point of the whole bench can land in the bias tree's zero-current state, so only
* the comparator is left free, and each sweep starts 40 mV outside the window
alter vforce_hi dc = $v_hi_edge
alter vforce_lo dc = $v_lo_edge
alter vforce_bias dc = $bias_edge
alter rforce = 1
alter rforce_hi = 1
alter rforce_lo = 1
alter rforce_bias = 1
let sweep_low = v_lo_edge - 0.04
let sweep_high = v_hi_edge + 0.04
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high
save v(out)
dc vforce $sweep_low $sweep_high 0.1m
let trip_up = -1
meas dc trip_up when v(out)=$level rise=1
set trip_up = $&trip_up
dc vforce $sweep_high $sweep_low -0.1m
let trip_down = -1
meas dc trip_down when v(out)=$level fall=1
if $trip_up < 0 or trip_down < 0
  echo error: no static trip point
  quit 1
end
let window_mv = ($trip_up - trip_down) * 1e3
let window_error_mv = window_mv - ($v_hi_edge - $v_lo_edge) * 1e3
let offset_mv = 0.5e3 * ($trip_up + trip_down - $v_hi_edge - $v_lo_edge)

echo tau_up_us = $tau_up_us
echo tau_down_us = $tau_down_us
echo tau_us = $tau_us
echo period_us = $period_us
echo idd_na = $idd_na
echo window_mv = $&window_mv
echo window_error_mv = $&window_error_mv
echo offset_mv = $&offset_mv
echo q_lo_up_fc = $q_lo_up_fc
echo q_hi_up_fc = $q_hi_up_fc
echo q_lo_down_fc = $q_lo_down_fc
echo q_hi_down_fc = $q_hi_down_fc
echo kick_fc = $kick_fc
echo leak_hi_na = $leak_hi_na
echo leak_lo_na = $leak_lo_na
.endc
.end
