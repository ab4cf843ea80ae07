maznanocount one conversion after power-up
.param iin=16n iref=32n
.include $ROOT/benches/trim_code.inc
.include $ROOT/spice/maznanocount.spice

* supply ramp and host inputs
* reset is released after the thresholds and loops have settled from power-up
vdd vdd 0 pwl(0 0 10u {vdd})
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 15.257u 30.518u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 300u 0 300.002u {vdd})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 280u 0 280.002u {vdd})
ren en_s en 1k
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* input and reference currents, drawn from vdd so that their power counts
ii vdd iin {iin}
rii iin 0 10g
cii iin 0 2p
ir vdd iref {iref}
rir iref 0 10g
cir iref 0 2p

xdut vdd 0 iin iref trim2 trim1 trim0 park_i cmp_i cmp_r maznanocount

* conversion control, cosimulated
abin [clk rst_n en cmp_i cmp_r] [clk_d rst_d en_d cmp_i_d cmp_r_d] to_logic
actrl [cmp_r_d cmp_i_d en_d rst_d clk_d] [valid_d ovf_d code4_d code3_d code2_d code1_d code0_d park_d] ctrl
about [park_d valid_d ovf_d code4_d code3_d code2_d code1_d code0_d] [park_i valid ovf code4 code3 code2 code1 code0] to_analog
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
* clock-to-output of a small sg13g2 flip-flop
.model ctrl d_cosim(simulation="$ROOT/build/cosim/ctrl_wrap.so" delay=0.3n)

* a charge tolerance of 1 fC, ten times the configuration's, because the edges of the comparators'
* femtofarad logic nodes took two thirds of the time points. it moved the ratio error by less than
* 0.002 LSB at the nine locked points and at the 4 nA crossings of slow mos with bcs passives
.option chgtol=1e-15
.tran 10n 8m 0 200n

.control
set num_threads=1
* the core runs from its flat extraction, so its inner nets are named xci_tail, not xci.tail
save cmp_i cmp_r park_i valid rst_n ovf code0 code1 code2 code3 code4 xdut.ramp_i xdut.ramp_r xdut.xcore.xci_tail xdut.xcore.xcr_tail vdd#branch

* run to the end of the first valid pulse
stop when v(valid) > 0.5
run
delete all
stop when v(valid) < 0.5
resume

let ramp_i = v(xdut.ramp_i)
let ramp_r = v(xdut.ramp_r)
let tail_i = v(xdut.xcore.xci_tail)
let tail_r = v(xdut.xcore.xcr_tail)
let i_vdd = -vdd#branch
set wr_singlescale
set wr_vecnames
wrdata convert.dat cmp_i cmp_r park_i valid rst_n ovf code0 code1 code2 code3 code4 ramp_i ramp_r tail_i tail_r i_vdd
.endc
.end
