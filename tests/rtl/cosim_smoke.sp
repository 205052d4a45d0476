pll_cosim through d_cosim: preset load after reset and the sign of the code's move

* 50 MHz reference with 50 ps edges behind 50 ohm
vref ref_source 0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
rref ref_source ref 50
cref ref 0 20f

* reset released and early steps both on falling reference edges
vreset reset_source 0 pwl(0 0 100n 0 100.05n 1.8)
rreset reset_source reset 50
creset reset 0 20f

vearly early_source 0 pwl(0 1.8 4000n 1.8 4000.05n 0)
rearly early_source early 50
cearly early 0 20f

* into the logic
abridge_in [ref early reset] [d_ref d_early d_reset] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

alogic [d_ref d_early d_reset] [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_b4 d_b3 d_b2 d_b1 d_b0] core
.model core d_cosim simulation="./pll_cosim.so" delay=300p

abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [c7 c6 c5 c4 c3 c2 c1 c0 b4 b3 b2 b1 b0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)

* the code and band as numbers
bcode code 0 v=128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
bband band 0 v=16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0)

.control
set num_threads=1
option method=trap
tran 20p 8u 0 20p

* Each window ends on a rising edge, so it averages whole cycles of dither. The steps
* alpha/g and beta/g need up to about 100 cycles after reset, for 1/g and its products.
meas tran code_in_reset avg v(code) from=40n to=90n
meas tran code_loaded avg v(code) from=130.5n to=250.5n
meas tran code_early_high avg v(code) from=3510.5n to=3990.5n
meas tran code_early_low avg v(code) from=7510.5n to=7990.5n
meas tran band_out avg v(band) from=40n to=7990n

* preset 100.25 codes, band 22, alpha/g of 0.125 codes a cycle
let failures = 0
if abs(code_in_reset - 100) > 0.01
  let failures = failures + 1
  echo "miss: code in reset"
end
if abs(code_loaded - 100.25) > 0.6
  let failures = failures + 1
  echo "miss: code after the preset load"
end
if code_early_high > 95
  let failures = failures + 1
  echo "miss: code did not fall with early = 1"
end
if code_early_low < code_early_high + 12
  let failures = failures + 1
  echo "miss: code did not rise with early = 0"
end
if abs(band_out - 22) > 0.01
  let failures = failures + 1
  echo "miss: band"
end
echo "smoke_failures = $&failures"
.endc
.end
