model noise: input comparator noise below its trip point, extracted core, steering and bias schematic
.param iin=16n threshold=0.45
.include $ROOT/benches/trim_code.inc
.include $ROOT/benches/model/fixture.inc

* parked cells, each dir driven by its comparator
vpark_i park_i 0 {vdd}
vpark_r park_r 0 {vdd}
vdir_i cmp_i dir_i 0
vdir_r cmp_r dir_r 0
vlink_i out_i ramp_i 0
vlink_r out_r ramp_r 0
vramp_i ramp_i 0 dc {threshold} ac 1
vramp_r ramp_r 0 0.1

* the input comparator's select node held at its upper threshold, as the on switch holds it before
* an upper edge. with the select switches free the node floats mid-transition, the comparator
* has microvolts of hysteresis, and the operating point at its trip point is not unique
vforce_select xcore.xci_select 0 {threshold}
* the schmitt decision held low as well, because a dc sweep through its flip and the select latch
* behind it fell back to a transient operating point at ss_cold
vforce_decision xcore.xci_decision 0 0

* the sweeps need more than the default iterations at ss_cold, and without them ngspice falls back
* to a transient operating point that is not settled
.option itl1=500 itl2=500

.csparam half={vdd/2} sweep_low={threshold-0.03} sweep_high={threshold+0.03}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save cmp_i xcore.xci_stage xcore.xci_inverted

* trip point, where the current-limited inverter ahead of the schmitt decision crosses mid-supply
dc vramp_i $&sweep_low $&sweep_high 0.1m
meas dc trip when v(xcore.xci_inverted)=$&half fall=1
echo trip_v = $&trip

* 5 mV below the trip point the push-pull stage rests at its rail, and the first stage is linear
* with one pole. at the trip point the push-pull stage loads the first with a pole of a few
* kilohertz, which the ramp crosses far faster than that
let bias = trip - 5m
echo bias_v = $&bias
alter vramp_i dc = $&bias
op
echo cmp_v = $&v(cmp_i)
echo stage_v = $&v(xcore.xci_stage)

* across the first-stage drains, whose pole sets the decision
delete all
noise v(xcore.xci_drain_threshold,xcore.xci_drain_ramp) vramp_i dec 20 100 1g
* the spectra are the plot before the integrated noise
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.dat onoise inoise
.endc
.end
