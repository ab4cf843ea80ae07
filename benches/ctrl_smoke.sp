ctrl smoke test, cosimulated control with ideal comparator outputs

* case, analog count 32 t_ref / t_in
.param t_ref=39u
.param ratio=16.5
.param t_in={t_ref*32/ratio}
.param t_stop=3.4m

* logic library, relative to the run folder or absolute (ngspice -D ctrl_so=PATH overrides it)
.param ctrl_so="build/cosim/ctrl_wrap.so"

.param vdd=1.2
.param t_edge=2n
.param t_reset=3u
.param f_clk=32768
.param t_logic=0.3n

* host side
vclk clk_src 0 PULSE(0 {vdd} {1/(4*f_clk)} {t_edge} {t_edge} {1/(2*f_clk)-t_edge} {1/f_clk})
rclk clk_src clk 1k
vrst rst_src 0 PWL(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
rrst rst_src rst_n 1k
ven en_src 0 {vdd}
ren en_src en 1k

* reference comparator
vref ref_src 0 PULSE(0 {vdd} {t_ref/3} {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})
rref ref_src cmp_r 1k

* Input loop model. The phase node runs at 1 V/ms and stops while park_i is
* high, so cmp_i is held high from its rising edge until the release and
* the next rising edge follows one whole input period later, as in the loop.
bphase 0 phase I={v(park_i) > vdd/2 ? 0 : 1n}
cphase phase 0 1p
.ic v(phase)=0
.func since(x) {x - t_in*floor(x/t_in)}
bin in_src 0 V={vdd*(since(1e-3*v(phase)) < t_in/2
+ ? min(1, since(1e-3*v(phase))/t_edge)
+ : max(0, 1 - (since(1e-3*v(phase)) - t_in/2)/t_edge))}
rin in_src cmp_i 1k

* bridges and control
ain [cmp_r cmp_i en rst_n clk] [d_cmp_r d_cmp_i d_en d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actrl [d_cmp_r d_cmp_i d_en d_rst_n d_clk]
+ [d_valid d_ovf d_code4 d_code3 d_code2 d_code1 d_code0 d_park_i] ctrl_model
.model ctrl_model d_cosim simulation={ctrl_so} delay={t_logic}

aout [d_valid d_ovf d_code4 d_code3 d_code2 d_code1 d_code0 d_park_i]
+ [valid ovf code4 code3 code2 code1 code0 park_i] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* The phase model has no capacitor on cmp_i, so the step is capped to keep
* its edges within 20 ns.
.tran 10n {t_stop} 0 20n

.control
set num_threads=1
if $?ctrl_so
  alterparam ctrl_so="$ctrl_so"
  reset
end
save valid ovf code4 code3 code2 code1 code0 park_i cmp_r cmp_i
run

eprvcd d_valid d_ovf d_code4 d_code3 d_code2 d_code1 d_code0 d_park_i d_cmp_r d_cmp_i > ctrl_smoke.vcd

* first and second result
let t_valid = -1
let t_next = -1
meas tran t_valid when v(valid)=0.6 rise=1
meas tran t_next when v(valid)=0.6 rise=2
if t_valid < 0
  echo "error: no valid pulse, check the logic library"
  quit 1
end

let t_read = t_valid + 1u
meas tran b0 find v(code0) at=$&t_read
meas tran b1 find v(code1) at=$&t_read
meas tran b2 find v(code2) at=$&t_read
meas tran b3 find v(code3) at=$&t_read
meas tran b4 find v(code4) at=$&t_read
meas tran b5 find v(ovf) at=$&t_read
let code = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6) + 8*(b3 gt 0.6) + 16*(b4 gt 0.6)
let overflow = b5 gt 0.6
let t_valid_us = t_valid*1e6
echo "code = $&code"
echo "ovf = $&overflow"
echo "t_valid_us = $&t_valid_us"

if t_next > 0
  let t_read = t_next + 1u
  meas tran c0 find v(code0) at=$&t_read
  meas tran c1 find v(code1) at=$&t_read
  meas tran c2 find v(code2) at=$&t_read
  meas tran c3 find v(code3) at=$&t_read
  meas tran c4 find v(code4) at=$&t_read
  meas tran c5 find v(ovf) at=$&t_read
  let code_next = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6)
  let ovf_next = c5 gt 0.6
  let t_next_us = t_next*1e6
  echo "code_next = $&code_next"
  echo "ovf_next = $&ovf_next"
  echo "t_next_us = $&t_next_us"
end

* first park
let t_park = -1
let t_unpark = -1
meas tran t_park when v(park_i)=0.6 rise=1
meas tran t_unpark when v(park_i)=0.6 fall=1
if t_park > 0
  let park_us = (t_unpark - t_park)*1e6
  echo "park_us = $&park_us"
end
.endc
.end
