dac: static transfer of the tuning DAC over all 256 codes, and its error across the major carries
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

* start-up state
* The register's slave latches start at the code, so a run begins settled at
* it rather than recovering from whatever code the operating point picks.
.param code=0
.ic v(xdac.xff7.s1)={vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
.ic v(xdac.xff6.s1)={vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
.ic v(xdac.xff5.s1)={vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
.ic v(xdac.xff4.s1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.ic v(xdac.xff3.s1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.ic v(xdac.xff2.s1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.ic v(xdac.xff1.s1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.ic v(xdac.xff0.s1)={vdd*(1 - (code - 2*floor(code/2)))}
.nodeset v(xdac.xff7.s1)={vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
.nodeset v(xdac.xff6.s1)={vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
.nodeset v(xdac.xff5.s1)={vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
.nodeset v(xdac.xff4.s1)={vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
.nodeset v(xdac.xff3.s1)={vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
.nodeset v(xdac.xff2.s1)={vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
.nodeset v(xdac.xff1.s1)={vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
.nodeset v(xdac.xff0.s1)={vdd*(1 - (code - 2*floor(code/2)))}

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

* carry runs
* Each major carry gets three runs from an operating point at a code: code a
* held, code b held, and a and b in turn every cycle (a held code is the same
* run with both levels equal). The first four cycles settle and the mean is
* over the next twelve, a whole number of toggle periods.
set s_vsup = "$&v_supply"
set s_lsb = "$&lsb"
setplot const
let carry_mean = vector(9)*0 - 1
let run = 0
foreach carry 63 127 191
  foreach kind 0 1 2
    let ca = $carry
    let cb = ca + 1
    let start = ca
    if $kind = 0
      let cb = ca
    end
    if $kind = 1
      let ca = cb
      let start = cb
    end
    set s_start = "$&start"
    set s_run = "$&run"
    alterparam code = $s_start
    reset
    save i(vmeter)

    * code a before the first falling edge, then b and a in turn
    let level_a = vector(8)
    let level_b = vector(8)
    let j = 0
    while j < 8
      let level_a[j] = $s_vsup*(1 - (floor(ca/2^j) - 2*floor(ca/2^(j + 1))))
      let level_b[j] = $s_vsup*(1 - (floor(cb/2^j) - 2*floor(cb/2^(j + 1))))
      let j = j + 1
    end
    let a0 = level_a[0]
    let b0 = level_b[0]
    let a1 = level_a[1]
    let b1 = level_b[1]
    let a2 = level_a[2]
    let b2 = level_b[2]
    let a3 = level_a[3]
    let b3 = level_b[3]
    let a4 = level_a[4]
    let b4 = level_b[4]
    let a5 = level_a[5]
    let b5 = level_b[5]
    let a6 = level_a[6]
    let b6 = level_b[6]
    let a7 = level_a[7]
    let b7 = level_b[7]
    alter @vc0[pulse] = [ $&a0 $&b0 33n 50p 50p 19.95n 40n ]
    alter @vc1[pulse] = [ $&a1 $&b1 33n 50p 50p 19.95n 40n ]
    alter @vc2[pulse] = [ $&a2 $&b2 33n 50p 50p 19.95n 40n ]
    alter @vc3[pulse] = [ $&a3 $&b3 33n 50p 50p 19.95n 40n ]
    alter @vc4[pulse] = [ $&a4 $&b4 33n 50p 50p 19.95n 40n ]
    alter @vc5[pulse] = [ $&a5 $&b5 33n 50p 50p 19.95n 40n ]
    alter @vc6[pulse] = [ $&a6 $&b6 33n 50p 50p 19.95n 40n ]
    alter @vc7[pulse] = [ $&a7 $&b7 33n 50p 50p 19.95n 40n ]
    tran 0.5n 341n
    meas tran i_run avg i(vmeter) from=100n to=340n
    let const.carry_mean[$s_run] = i_run
    setplot const
    let run = run + 1
  end
end

* carry figures
* The error is the toggle run's mean less the mean of the two held codes, in
* LSB of the ramp. Passes 1 to 3 run the arithmetic on known answers with an
* LSB of 2 (no error, then errors of -0.6, 0.2 and 0.1 with the worst first
* and then last), pass 4 on a set with one run missing and pass 5 on the
* measurement. A run that never wrote its mean leaves it at -1.
let carry_failures = 0
foreach pass 1 2 3 4 5
  let ps = $pass
  let scale = 2
  let mean = vector(9)*0 + 100
  let k = 0
  while k < 3
    let mean[3*k + 1] = 102
    let mean[3*k + 2] = 101
    let k = k + 1
  end
  if ps = 2
    let mean[2] = 101 - 1.2
    let mean[5] = 101 + 0.4
    let mean[8] = 101 + 0.2
  end
  if ps = 3
    let mean[2] = 101 + 0.2
    let mean[5] = 101 + 0.4
    let mean[8] = 101 - 1.2
  end
  if ps = 4
    let mean[4] = -1
  end
  if ps = 5
    let mean = carry_mean
    let scale = $s_lsb
  end

  let complete = vecmin(mean) gt 0
  let carry_error = vector(3)
  let k = 0
  while k < 3
    let carry_error[k] = (mean[3*k + 2] - (mean[3*k] + mean[3*k + 1])/2)/scale
    let k = k + 1
  end
  let carry_worst = vecmax(abs(carry_error))

  if ps = 1
    let carry_failures = carry_failures + (carry_worst gt 1e-9) + (complete ne 1)
  end
  if ps = 2
    let carry_failures = carry_failures + (abs(carry_worst - 0.6) gt 1e-9) + (abs(carry_error[0] + 0.6) gt 1e-9) + (abs(carry_error[1] - 0.2) gt 1e-9)
  end
  if ps = 3
    let carry_failures = carry_failures + (abs(carry_worst - 0.6) gt 1e-9) + (abs(carry_error[2] + 0.6) gt 1e-9) + (abs(carry_error[1] - 0.2) gt 1e-9)
  end
  if ps = 4
    let carry_failures = carry_failures + (complete ne 0)
  end
end
echo "carry_selftest_failures = $&carry_failures"

if carry_failures = 0
  if complete = 1
    if scale > 0
      let error_63 = carry_error[0]
      let error_127 = carry_error[1]
      let error_191 = carry_error[2]
      echo "carry_error_63_lsb = $&error_63"
      echo "carry_error_127_lsb = $&error_127"
      echo "carry_error_191_lsb = $&error_191"
      echo "carry_error_lsb = $&carry_worst"
    end
  end
end
.endc
