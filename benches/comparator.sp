comparator bench: ramp through both thresholds at 8.6 mV/us, typical corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include ../spice/comparator.spice

.param supply=1.2 low=0.25 high=0.55 slope=8.6e3 hold=5u
.param travel={(high - low) / slope}

* supply
vdd vdd 0 {supply}

* ramp, up then down
vramp ramp 0 dc {low} pwl(0 {low} {hold} {low} {hold + travel} {high} {2 * hold + travel} {high}
+ {2 * hold + 2 * travel} {low} {3 * hold + 2 * travel} {low})
rramp ramp inp 1k

* thresholds through the tripgen's impedances and decoupling
vhi hi_source 0 0.45
rhi hi_source vth_hi 4.7meg
xdecouple_hi vth_hi 0 cap_cmim w=36.5u l=36.5u
vsense_hi vth_hi hi_pin 0
vlo lo_source 0 0.30
rlo lo_source vth_lo 1meg
xdecouple_lo vth_lo 0 cap_cmim w=36.5u l=36.5u
vsense_lo vth_lo lo_pin 0

* bias sink
ibias ibias 0 32n
rbias ibias 0 10g
cbias ibias 0 2p

* steering gate load
cload out 0 20f

xcmp vdd 0 inp hi_pin lo_pin out ibias comparator

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(inp) v(out) i(vdd) i(vsense_hi) i(vsense_lo)
tran 10n 90u 0 10n
let half = 0.5 * v(vdd)[0]
set level = $&half

* preset so that a missed event shows
let t_hi = -1
let t_up = -1
let t_lo = -1
let t_down = -1
meas tran t_hi when v(inp)=0.45 rise=1
meas tran t_up when v(out)=$level rise=1
meas tran t_lo when v(inp)=0.30 fall=1
meas tran t_down when v(out)=$level fall=1
if t_hi < 0 or t_up < 0 or t_lo < 0 or t_down < t_up
  echo error: missing output edge
  quit 1
end

* supply current over equal low and high time, one edge each
let span = 8.5u
meas tran i_up avg i(vdd) from={t_up - span} to={t_up + span}
meas tran i_down avg i(vdd) from={t_down - span} to={t_down + span}

* kickback into the threshold nets
meas tran q_lo_up integ i(vsense_lo) from={t_up - 0.5u} to={t_up + 5u}
meas tran q_hi_up integ i(vsense_hi) from={t_up - 0.5u} to={t_up + 5u}
meas tran q_lo_down integ i(vsense_lo) from={t_down - 0.5u} to={t_down + 5u}
meas tran q_hi_down integ i(vsense_hi) from={t_down - 0.5u} to={t_down + 5u}

let tau_up_us = (t_up - t_hi) * 1e6
let tau_down_us = (t_down - t_lo) * 1e6
let idd_na = -0.5e9 * (i_up + i_down)
let q_lo_up_fc = q_lo_up * 1e15
let q_hi_up_fc = q_hi_up * 1e15
let q_lo_down_fc = q_lo_down * 1e15
let q_hi_down_fc = q_hi_down * 1e15
set tau_up_us = $&tau_up_us
set tau_down_us = $&tau_down_us
set idd_na = $&idd_na
set q_lo_up_fc = $&q_lo_up_fc
set q_hi_up_fc = $&q_hi_up_fc
set q_lo_down_fc = $&q_lo_down_fc
set q_hi_down_fc = $&q_hi_down_fc

* static window from dc sweeps in both directions
save v(out)
dc vramp 0.25 0.55 0.1m
let trip_up = -1
meas dc trip_up when v(out)=$level rise=1
set trip_up = $&trip_up
dc vramp 0.55 0.25 -0.1m
let trip_down = -1
meas dc trip_down when v(out)=$level fall=1
if $trip_up < 0 or trip_down < 0
  echo error: no static trip point
  quit 1
end
let hyst_mv = ($trip_up - trip_down - 0.15) * 1e3

echo tau_up_us = $tau_up_us
echo tau_down_us = $tau_down_us
echo idd_na = $idd_na
echo hyst_mv = $&hyst_mv
echo q_lo_up_fc = $q_lo_up_fc
echo q_hi_up_fc = $q_hi_up_fc
echo q_lo_down_fc = $q_lo_down_fc
echo q_hi_down_fc = $q_hi_down_fc
.endc
.end
