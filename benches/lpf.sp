lpf: poles of the tuning filter from the DAC output, with the DAC and the V-to-I's gate on it
* The DAC holds code 128 behind its register, the filter sits between it and
* the extracted VCO as in the loop, and a small-signal current into iout
* drives the filter. The VCO's band is 0.

.param code=128

Vdd vdd 0 {vdd}

* 50 MHz reference behind kit inverters, high at the operating point
Vref ref_src 0 pulse({vdd} 0 1n 50p 50p 9.95n 20n)
Xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_4

* code from kit buffers
Vc7 c7_in 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vc6 c6_in 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vc5 c5_in 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4 c4_in 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3 c3_in 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2 c2_in 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1 c1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0 c0_in 0 {vdd*(code - 2*floor(code/2))}
Xc7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2
Xc6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
Xc5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
Xc4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xc3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xc2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xc1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xc0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* tuning path as joined in pll_analog
Xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias
Xdac vdd 0 ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac
Xlpf 0 iout vctrl pll_lpf
Xvco vdd 0 vctrl ibias_vi ibias_ring 0 0 0 0 0 ring_out pll_vco
Xobuf vdd 0 ring_out clk_out pll_obuf
Ctree clk_out 0 200f
Cw_iout iout 0 4f
Cw_vctrl vctrl 0 4f
Cw_ring ring_out 0 6f

* small-signal drive
Iprobe 0 iout dc 0 ac 1

* register state
* Sources hold the slave nodes s1 at the code's complement, because an
* operating point alone can leave a latch either way (it did at ff_cold).
Vhold7 xdac.xff7.s1 0 {vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
Vhold6 xdac.xff6.s1 0 {vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
Vhold5 xdac.xff5.s1 0 {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
Vhold4 xdac.xff4.s1 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
Vhold3 xdac.xff3.s1 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
Vhold2 xdac.xff2.s1 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
Vhold1 xdac.xff1.s1 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
Vhold0 xdac.xff0.s1 0 {vdd*(1 - (code - 2*floor(code/2)))}

* known answer
* Ideal sections behind unity buffers, 6 MHz then 20 MHz and the other way
* round. Both must read back 6 and 20 MHz, lower pole first.
Vknown known_in 0 dc 0 ac 1
Rlow_a known_in low_a 1k
Clow_a low_a 0 26.5258p
Elow_a low_a_buf 0 low_a 0 1
Rlow_b low_a_buf check_up 1k
Clow_b check_up 0 7.95775p
Rhigh_a known_in high_a 1k
Chigh_a high_a 0 7.95775p
Ehigh_a high_a_buf 0 high_a 0 1
Rhigh_b high_a_buf check_down 1k
Chigh_b check_down 0 26.5258p

.control
op
let vctrl_v = v(vctrl)
print vctrl_v

* pole fit
* Up to the reference's Nyquist rate the response is fitted as
* K/(1 + a1 s + a2 s^2) by least squares on 1/H, whose real part is
* 1 - a2 w^2 and whose imaginary part is a1 w. Above 25 MHz the DAC's output
* capacitance adds a third pole that would pull the fit. A response that is
* not two real poles reads 0 MHz and a misfit of 1.
ac dec 20 10k 25meg
let x = 2*pi*real(frequency)
let xtop = vecmax(x)
let xs = x/xtop
let count = length(xs)
let s2 = mean(xs^2)*count
let s4 = mean(xs^4)*count
let det = count*s4 - s2^2
let poles = vector(6)*0
let misfit = vector(3)*0 + 1
let k = 0
foreach probe vctrl check_up check_down
  let h = v($probe)
  let inv = abs(h[0])/h
  let r0 = mean(real(inv))*count
  let r2 = mean(real(inv)*xs^2)*count
  let c0 = (s4*r0 - s2*r2)/det
  let c2 = (s2*r0 - count*r2)/det
  let c1 = mean(imag(inv)*xs)/mean(xs^2)
  let a1 = c1/c0/xtop
  let a2 = c2/c0/xtop^2
  let disc = a1^2 - 4*a2
  if c0 > 0 & a1 > 0 & a2 > 0 & disc > 0
    let poles[2*k] = (a1 - sqrt(disc))/(2*a2)/(2*pi)/1e6
    let poles[2*k + 1] = (a1 + sqrt(disc))/(2*a2)/(2*pi)/1e6
    let fit = 1/(1 - a2*x^2 + j(a1*x))
    let misfit[k] = vecmax(abs(fit - h*c0/abs(h[0])))
  end
  let k = k + 1
end

* figures
let pole1_mhz = poles[0]
let pole2_mhz = poles[1]
let fit_misfit = misfit[0]
let expected = vector(4)
let expected[0] = 6
let expected[1] = 20
let expected[2] = 6
let expected[3] = 20
let read_back = poles[2,5]
let known_error_pct = 100*vecmax(abs(read_back - expected)/expected)
print pole1_mhz pole2_mhz fit_misfit known_error_pct
.endc

.end
