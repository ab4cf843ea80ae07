maznanocount start-up from a supply ramp, capacitors at each rail
.param iin=28n iref=32n rail=0 ref_int=0
.csparam ref_int_flag={ref_int}
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/maznanocount.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vpark park_s 0 0
rpark park_s park_i 1k
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

ii vdd iin {iin}
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

xdut vdd 0 iin iref trim2 trim1 trim0 park_i cmp_i cmp_r maznanocount

.ic v(xdut.ramp_i)={rail*vdd} v(xdut.ramp_r)={rail*vdd}
* a tighter current tolerance than the other benches, because the settling from the rails at ff_hot
* otherwise stops with 'timestep too small' at iin or park_i
.option abstol=1e-14
.control
set num_threads=1
* the on-chip reference is not in this converter yet, so a start on it cannot be shown
if ref_int_flag > 0.5
  echo error: ref_int = 1 asks for the on-chip reference, which this converter does not contain
  quit 1
end
save vdd cmp_i cmp_r
set wr_singlescale
set wr_vecnames

* each run ends at 0.7 ms, which holds four steady input periods at 28 nA at ss_cold after the
* slowest start measured. a run whose loops have not given four rising edges each after 400 us is
* taken again to 1.1 ms, so that a loop that never settles reads as a start beyond 1 ms
let rail_run = 0
while rail_run < 2
  if rail_run > 0.5
    alterparam rail=1
    reset
  end
  tran 10n 0.7m 0 200n
  let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
  let edge_i = -1
  let edge_r = -1
  meas tran edge_i when v(cmp_i)=half rise=4 from=400u
  meas tran edge_r when v(cmp_r)=half rise=4 from=400u
  if edge_i < 0 or edge_r < 0
    tran 10n 1.1m 0 200n
  end
  if rail_run < 0.5
    wrdata startup_low.dat cmp_i cmp_r
  else
    wrdata startup_high.dat cmp_i cmp_r
  end
  let rail_run = rail_run + 1
end
.endc
.end
