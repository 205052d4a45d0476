dac: static transfer of the tuning DAC over all 256 codes
* A counter of kit-inverter-driven bits steps the code once per reference
* cycle, a few ns after the rising edge, and the DAC register takes it on the
* falling edge. iout runs into a copy of the filter's load resistor R0.

* supplies, the DAC on its own to read its power
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* 50 MHz reference behind a kit inverter, rising at 10 ns + 20 ns * n
Vref ref_src 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
Xref_drv ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2

* code counter
* Code n is driven from 13 ns + 20 ns * n and is held by the register from the
* falling edge at 20 ns * (n + 1), so iout carries code n over the cycle that
* ends at 20 ns * (n + 2).
Vc7 c7_in 0 pulse({vdd} 0 2573n 50p 50p 2559.95n 5120n)
Vc6 c6_in 0 pulse({vdd} 0 1293n 50p 50p 1279.95n 2560n)
Vc5 c5_in 0 pulse({vdd} 0 653n 50p 50p 639.95n 1280n)
Vc4 c4_in 0 pulse({vdd} 0 333n 50p 50p 319.95n 640n)
Vc3 c3_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc2 c2_in 0 pulse({vdd} 0 93n 50p 50p 79.95n 160n)
Vc1 c1_in 0 pulse({vdd} 0 53n 50p 50p 39.95n 80n)
Vc0 c0_in 0 pulse({vdd} 0 33n 50p 50p 19.95n 40n)
Xc7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_2
Xc6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_2
Xc5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_2
Xc4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_2
Xc3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_2
Xc2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
Xc1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
Xc0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2

* bias, with the VCO's two input diodes on the other outputs
Xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias
Xload_vi ibias_vi ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_ring ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xdac vdd_dac 0 ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac

* load: R0 of the filter, same geometry, with an ammeter
Cw_iout iout 0 4f
Vmeter iout load 0
Xr0 load 0 0 sky130_fd_pr__res_high_po w=1.41 l=13.1

.option method=trap klu

.control
save v(iout) i(vmeter) i(vdac) v(vdd)
tran 0.5n 5180n

* current of each code, mean over the last 8 ns of its cycle
let level = vector(256)*0
let k = 0
while k < 256
  let t_from = (20*(k + 2) - 9)*1e-9
  let t_to = (20*(k + 2) - 1)*1e-9
  meas tran i_code avg i(vmeter) from=$&t_from to=$&t_to
  let level[k] = i_code
  let k = k + 1
end
meas tran i_supply avg i(vdac) from=20n to=5140n
meas tran v_supply avg v(vdd) from=20n to=5140n
let power = -i_supply*v_supply*1000

* figures
* Passes 1 and 2 run the same arithmetic on ramps with known answers, the
* worst step (0.4 LSB) first and then last, pass 3 on a ramp with a dead code
* and pass 4 on the measurement. INL is against the line through codes 0
* and 255.
let failures = 0
foreach pass 1 2 3 4
  let ps = $pass
  let step = 1 + vector(255)*0
  if ps = 1
    let step[99] = 1.4
    let step[149] = 0.8
    let step[199] = 0.8
  end
  if ps = 2
    let step[99] = 1.2
    let step[149] = 1.2
    let step[199] = 0.6
  end
  if ps = 3
    let step[99] = 0
  end
  let table = vector(256)*0 + 50
  let k = 1
  while k < 256
    let table[k] = table[k - 1] + step[k - 1]
    let k = k + 1
  end
  if ps = 4
    let table = level
  end

  let lsb = (table[255] - table[0])/255
  let dnl = (table[1,255] - table[0,254])/lsb - 1
  let inl = (table - table[0] - vector(256)*lsb)/lsb
  let dnl_worst = vecmax(abs(dnl))
  let inl_worst = vecmax(abs(inl))
  let dead = 0
  let k = 0
  while k < 255
    if table[k + 1] - table[k] <= 0
      let dead = dead + 1
    end
    let k = k + 1
  end

  if ps = 1
    let failures = failures + (abs(dnl_worst - 0.4) gt 1e-9) + (abs(inl_worst - 0.4) gt 1e-9) + (dead ne 0)
  end
  if ps = 2
    let failures = failures + (abs(dnl_worst - 0.4) gt 1e-9) + (abs(inl_worst - 0.4) gt 1e-9)
  end
  if ps = 3
    let failures = failures + (dead ne 1) + (abs(dnl_worst - 1) gt 1e-9)
  end
end
echo "figure_selftest_failures = $&failures"
echo "dead_codes = $&dead"

* full scale is the span from code 0 to 255, the pedestal apart
if failures = 0
  let ilsb = lsb*1e6
  let ifs = (level[255] - level[0])*1e6
  let iped = level[0]*1e6
  echo "dnl_lsb = $&dnl_worst"
  echo "inl_lsb = $&inl_worst"
  echo "ilsb_ua = $&ilsb"
  echo "ifs_ua = $&ifs"
  echo "ipedestal_ua = $&iped"
  echo "power_mw = $&power"
end
.endc
