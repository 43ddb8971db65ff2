Encoder smoke test through d_cosim

* Run from the repository root after make cosim, so the path in sim_args resolves.

* clock and reset
* The clock rises at 2.5 ns and every 5 ns after, and the reset is released at 12 ns.
vclk clk 0 pulse(0 1.2 2.5n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 12n 0 12.05n 1.2)

* comparator patterns
* Sample k belongs to the rising edge at 22.5 ns + k x 5 ns and changes 1 ns after it,
* as a comparator output does. The samples step through the codes in expected_code below
* and end with one input above and one below full scale, whose fine code has wrapped.
* CLO and CHI leave full scale only for those two samples.
vchi chi 0 pwl(0n 0 98.5n 0 98.55n 1.2 103.5n 1.2 103.55n 0)
vclo clo 0 pwl(0n 1.2 103.5n 1.2 103.55n 0)
vw w 0 pwl(0n 0 38.5n 0 38.55n 1.2 83.5n 1.2 83.55n 0)
vc40 c40 0 pwl(0n 0 68.5n 0 68.55n 1.2 103.5n 1.2 103.55n 0)
vc24 c24 0 pwl(0n 0 53.5n 0 53.55n 1.2 103.5n 1.2 103.55n 0)
vf15 f15 0 pwl(0n 0 43.5n 0 43.55n 1.2 58.5n 1.2 58.55n 0 78.5n 0 78.55n 1.2 98.5n 1.2 98.55n 0 103.5n 0 103.55n 1.2)
vf14 f14 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 93.5n 1.2 93.55n 0)
vf13 f13 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 88.5n 1.2 88.55n 0)
vf12 f12 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 88.5n 1.2 88.55n 0)
vf11 f11 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 88.5n 1.2 88.55n 0)
vf10 f10 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 88.5n 1.2 88.55n 0)
vf9 f9 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 83.5n 1.2 83.55n 0)
vf8 f8 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 73.5n 0 73.55n 1.2 83.5n 1.2 83.55n 0)
vf7 f7 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf6 f6 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf5 f5 0 pwl(0n 0 38.5n 0 38.55n 1.2 53.5n 1.2 53.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf4 f4 0 pwl(0n 0 33.5n 0 33.55n 1.2 48.5n 1.2 48.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf3 f3 0 pwl(0n 0 33.5n 0 33.55n 1.2 48.5n 1.2 48.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf2 f2 0 pwl(0n 0 33.5n 0 33.55n 1.2 48.5n 1.2 48.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf1 f1 0 pwl(0n 0 33.5n 0 33.55n 1.2 48.5n 1.2 48.55n 0 68.5n 0 68.55n 1.2 83.5n 1.2 83.55n 0)
vf0 f0 0 pwl(0n 0 28.5n 0 28.55n 1.2 48.5n 1.2 48.55n 0 63.5n 0 63.55n 1.2 83.5n 1.2 83.55n 0)

* bridges into the logic
aadc [rst_n clk chi clo w c40 c24 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [rst_n_d clk_d chi_d clo_d w_d c40_d c24_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d f8_d f7_d f6_d f5_d
+ f4_d f3_d f2_d f1_d f0_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* encoder
* The first node in each bracket drives the MSB of the wrapper's vector.
aencoder [rst_n_d clk_d chi_d clo_d w_d c40_d c24_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d f8_d f7_d f6_d
+ f5_d f4_d f3_d f2_d f1_d f0_d] [ovr_d d5_d d4_d d3_d d2_d d1_d d0_d] encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["build/cosim/encoder_cosim.vvp"]
+ delay=10p

* bridges out of the logic
adac [ovr_d d5_d d4_d d3_d d2_d d1_d d0_d] [ovr d5 d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

.control
set num_threads=1
save clk rst_n ovr d5 d4 d3 d2 d1 d0
tran 10p 125n

* decode the outputs
let code = (v(d0) gt 0.6) + 2 * (v(d1) gt 0.6) + 4 * (v(d2) gt 0.6) + 8 * (v(d3) gt 0.6)
+ + 16 * (v(d4) gt 0.6) + 32 * (v(d5) gt 0.6)
let flag = v(ovr) gt 0.6

* read every sample 2 ns after its output edge
compose expected_code values 0 1 5 15 16 21 31 32 33 40 47 48 58 62 63 63 0
compose expected_ovr values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let errors = 0
let k = 0
repeat 17
  let at = 34.5e-9 + 5e-9 * k
  meas tran code_k find code at=$&at
  meas tran ovr_k find flag at=$&at
  let want_code = expected_code[k]
  let want_ovr = expected_ovr[k]
  echo sample $&k: code $&code_k ovr $&ovr_k, expected $&want_code ovr $&want_ovr
  if (code_k ne want_code) or (ovr_k ne want_ovr)
    let errors = errors + 1
  end
  let k = k + 1
end

* read the outputs during reset
meas tran code_reset find code at=10n
echo code_during_reset = $&code_reset
echo code_errors = $&errors
.endc

.end
