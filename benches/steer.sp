steering cell with bias

* supplies, one for each consumer
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
vddin vddin 0 {vdd}
vddl vddl 0 {vdd}

* input current
iin vddin iin dc 32n
rin iin 0 10g
cin iin 0 2p

* logic, a dc part for operating points and a pulse part for the transient
vdirdc dirs dirp dc 0
vdirp dirp 0 pulse(0 {vdd} 20u 2n 2n 20u 40u)
rdir dirs dir 1k
vparkdc parks parkp dc 0
vparkp parkp 0 pulse(0 {vdd} 85u 2n 2n 10u 200u)
rpark parks park 1k

* cells under test
xsteer vdds 0 iin out dir park pcopy ncopy steer
xbias vddb 0 ncopy ih icmp_i icmp_r bias

* ramp capacitor, sensed, and a hold switch opened after 1 us
vsense out outc dc 0
xcint outc 0 cap_cmim w=49.5u l=49.5u
shold out outh holdc 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e16
vhold holdc 0 pwl(0 1 1u 1 1.01u 0)
vout outh 0 dc 0.3

* copy loads
xmlpc1 pcopy pcopy pcmid 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlpc2 pcmid pcmid 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlci icmp_i icmp_i vddl vddl sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlcr icmp_r icmp_r vddl vddl sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rih ih 0 14meg

.csparam vsupply = {vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
let vs = vsupply

* gains against input level, out held at 0.4 V
alter vout dc = 400m
foreach lvl 1n 4n 16n 32n 1u
  alter iin dc = $lvl
  alter vdirdc dc = 0
  op
  let gain = i(vout)/$lvl
  echo "source_gain_$lvl = $&gain"
  alter vdirdc dc = $&vs
  op
  let gain = -i(vout)/$lvl
  echo "sink_gain_$lvl = $&gain"
  echo "pin_v_$lvl = $&v(iin)"
end
alter vdirdc dc = 0

* headline gains at 16 nA
alter iin dc = 16n
op
let gain = i(vout)/16n
echo "source_gain = $&gain"
alter vdirdc dc = $&vs
op
let gain = -i(vout)/16n
echo "sink_gain = $&gain"
alter vdirdc dc = 0

* compliance at 32 nA against 0.4 V
alter iin dc = 32n
alter vout dc = 400m
op
let ref = i(vout)
set iref = $&ref
foreach vo 200m 250m 300m 500m 650m
  alter vout dc = $vo
  op
  let change = 100*(i(vout)/$iref - 1)
  echo "compliance_pct_source_$vo = $&change"
end
alter vdirdc dc = $&vs
alter vout dc = 400m
op
let ref = i(vout)
set iref = $&ref
foreach vo 200m 250m 300m 500m 650m
  alter vout dc = $vo
  op
  let change = 100*(i(vout)/$iref - 1)
  echo "compliance_pct_sink_$vo = $&change"
end
alter vdirdc dc = 0
alter vout dc = 400m

* operating point at 32 nA, source on
op
let idd = -i(vdds)*1e9
let iddb = -i(vddb)*1e9
let iddl = -i(vddl)*1e9
let ih = v(ih)/14e6*1e9
let vy = vs - v(xsteer.ypin)
echo "pin_v = $&v(iin)"
echo "ih_na = $&ih"
echo "idd_na = $&idd"
echo "idd_bias_na = $&iddb"
echo "idd_cmp_na = $&iddl"
echo "nmos_drain_v = $&v(xsteer.xin)"
echo "pmos_drain_v = $&vy"
echo "fold_drain_v = $&v(xsteer.wfold)"

* leakage of the parked ramp node
alter vparkdc dc = $&vs
foreach vo 250m 500m
  alter vout dc = $vo
  op
  let leak = i(vout)*1e12
  echo "leak_pa_at_$vo = $&leak"
end
alter vparkdc dc = 0

* ramp with dir toggling and one park
alter vout dc = 0.3
tran 5n 130u
let isense = i(vsense)
meas tran iddavg avg i(vdds) from=1u to=130u
let idd = -iddavg*1e9
echo "idd_tran_na = $&idd"
meas tran vmax max v(out) from=1u to=130u
meas tran vmin min v(out) from=21u to=130u
echo "ramp_max = $&vmax"
echo "ramp_min = $&vmin"
foreach edge 40 60 85 95
  let te = $edge*1e-6
  let t1 = te - 1.5e-6
  let t2 = te - 0.5e-6
  let t3 = te + 2e-6
  let t4 = te + 3e-6
  meas tran ib avg isense from=$&t1 to=$&t2
  meas tran ia avg isense from=$&t3 to=$&t4
  meas tran qw integ isense from=$&t2 to=$&t3
  let kick = (qw - ib*0.5e-6 - ia*2e-6)/3.7e-12*1e3
  echo "kick_mv_$edge = $&kick"
end
meas tran ib avg isense from=58.5u to=59.5u
meas tran ia avg isense from=62u to=63u
meas tran qw integ isense from=59.5u to=62u
let kick = (qw - ib*0.5e-6 - ia*2e-6)/3.7e-12*1e3
echo "kick_mv = $&kick"
meas tran tdf when v(dir)=0.6 fall=1
meas tran trf when isense=0 rise=1 from=39.9u
let delay = (trf - tdf)*1e9
echo "delay_ns_dir_fall = $&delay"
meas tran tdr when v(dir)=0.6 rise=2
meas tran trr when isense=0 fall=1 from=59.9u
let delay = (trr - tdr)*1e9
echo "delay_ns_dir_rise = $&delay"

* over range, the input current at which the pin comes within 0.1 V of the supply
dc iin 10n 2u 10n
let limit = vs - 0.1
meas dc ilimit when v(iin)=$&limit
let ilimit_ua = ilimit*1e6
echo "pin_limit_ua = $&ilimit_ua"
.endc
.end
