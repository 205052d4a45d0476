duty: duty cycle of the output buffer at 1000 MHz into the clock tree
* The ring runs in a fixed band from a vctrl source, which a short search sets
* to 1000 MHz in each sample, as the locked loop would. No trim.

.param vtune=0.8905 band=31

* supply
Vdd vdd 0 {vdd}

* band bits from kit inverters
Vb4 b4_in 0 {vdd*(1 - (floor(band/16) - 2*floor(band/32)))}
Vb3 b3_in 0 {vdd*(1 - (floor(band/8) - 2*floor(band/16)))}
Vb2 b2_in 0 {vdd*(1 - (floor(band/4) - 2*floor(band/8)))}
Vb1 b1_in 0 {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
Vb0 b0_in 0 {vdd*(1 - (band - 2*floor(band/2)))}
Xb4 b4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__inv_2
Xb3 b3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_2
Xb2 b2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
Xb1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
Xb0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2

* bias, with a copy of the DAC's reference diode on its DAC output
Xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias
Xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=412 m=412 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tuning voltage in place of the loop filter
Vtune vctrl 0 {vtune}

Xvco vdd 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco

* ring_out loads: divider clock buffer, output buffer into the tree
* A copy of the divider's clock buffer with its flops as 70 fF stands in for
* the divider. A capacitor of the same charge read 0.07% high on the nominal
* duty, since the inverter loads the two edges unequally, and the whole
* divider read the same as the copy (45.027%) at 40% more run time.
Xdiv_ckp div_ckb ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdiv_ckn div_ckb ring_out 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xdiv_cbp div_ck div_ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xdiv_cbn div_ck div_ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Cdiv_flops div_ck 0 70f
Xobuf vdd 0 ring_out clk_out pll_obuf
Ctree clk_out 0 200f

* wire estimate
Cw_ring ring_out 0 6f

* start kick on p1, about 100 fC
Istart 0 xvco.p1 pwl(0 0 10p 1m 110p 1m 120p 0)

* known answer, 40% high at 1 GHz with edges like the buffer's
* sin(2 pi f t) stays above cos(0.4 pi) for 40% of each period. A behavioural
* source sets no breakpoints, so time steps fall across its edges as they do
* across the buffer's.
Bcheck check 0 v = {vdd/2}*(1 + tanh(8*(sin(2*pi*1e9*time) - 0.30901699)))

.option method=trap klu

.control
set probes = ( clk_out ring_out check )
let periods = 5

* search and measurement
* Each run starts from the operating point and the kick, and reads five
* periods from the first rising crossing after 4 ns, by when the duty has
* settled to 0.01%. The first run is at the nominal tuning voltage, the
* second steps by the nominal slope (800 MHz/V) and any more are secant
* steps, until clk_out is within 1 MHz of 1000 MHz (the duty moves 0.007%
* per MHz). A high time ends at the first fall after its rise, and a fall
* outside its own period is an order error.
let v_run = vector(5)*0
let f_run = vector(5)*0
let v_run[0] = 0.8905
let runs = 0
let done = 0
let order_errors = 0
while done = 0
  let v_now = v_run[runs]
  alterparam vtune = $&v_now
  reset
  save v(clk_out) v(ring_out) v(check) v(vdd)
  tran 10p 10.5n 0 10p
  let half = v(vdd)[0]/2
  let duty_of = vector(3)*0
  let mhz_of = vector(3)*0
  let run_errors = 0
  let k = 0
  foreach probe $probes
    let high = 0
    let n = 1
    while n <= periods
      let n_next = n + 1
      meas tran t_rise when v($probe)=$&half rise=$&n td=4n
      meas tran t_next when v($probe)=$&half rise=$&n_next td=4n
      meas tran t_fall when v($probe)=$&half fall=1 td=$&t_rise
      if t_fall <= t_rise | t_fall >= t_next
        let run_errors = run_errors + 1
      end
      let high = high + t_fall - t_rise
      if n = 1
        let t_first = t_rise
      end
      let n = n + 1
    end
    let duty_of[k] = 100*high/(t_next - t_first)
    let mhz_of[k] = periods/(t_next - t_first)/1e6
    let k = k + 1
  end
  let fr = mhz_of[0]
  let duty = duty_of[0]
  let ring_duty = duty_of[1]
  let check_duty = duty_of[2]
  let check_mhz = mhz_of[2]
  set s_fr = "$&fr"
  set s_duty = "$&duty"
  set s_ring = "$&ring_duty"
  set s_check = "$&check_duty"
  set s_check_mhz = "$&check_mhz"
  set s_errors = "$&run_errors"
  setplot const
  destroy all
  let f_run[runs] = $s_fr
  let order_errors = order_errors + $s_errors
  let runs = runs + 1
  if abs(f_run[runs - 1] - 1000) < 1 | runs = 5
    let done = 1
  else
    let slope = 800
    if runs > 1
      let slope = (f_run[runs - 1] - f_run[runs - 2])/(v_run[runs - 1] - v_run[runs - 2])
    end
    let v_run[runs] = v_run[runs - 1] + (1000 - f_run[runs - 1])/slope
  end
end

let freq_mhz = f_run[runs - 1]
let vtune_v = v_run[runs - 1]
echo "runs = $&runs"
echo "vtune_v = $&vtune_v"
echo "freq_mhz = $&freq_mhz"
echo "order_errors = $&order_errors"
echo "ring_duty_pct = $s_ring"
echo "duty_measure_pct = $s_check"
echo "measure_freq_mhz = $s_check_mhz"

* The duty is printed only from a run at 1000 MHz whose edges came in order
* and whose known answer read 1000 MHz.
let check_mhz = $s_check_mhz
if abs(freq_mhz - 1000) < 1 & order_errors = 0 & abs(check_mhz - 1000) < 0.1
  echo "duty_pct = $s_duty"
else
  echo "duty_pct = failed"
end
.endc
