dac_match: the tuning DAC's levels at its end codes and major carries, one mismatch sample a run
* Codes 0, 63, 64, 127, 128, 191, 192 and 255 in turn, eight reference cycles
* each, with the register clocked at 50 MHz and iout into a copy of the
* filter's load resistor R0, as in bench dac. benches/match.py takes the
* carries' DNL from the levels that this deck prints.

* supplies
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* 50 MHz reference behind a kit inverter, rising at 10 ns + 20 ns * n
Vref ref_src 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
Xref_drv ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2

* code sequence
* Segment k (k = 0 to 7) is driven from 160 ns * k + 13 ns and is held by
* the register from the falling edge at 160 ns * k + 20 ns to the one at
* 160 ns * k + 180 ns. Bits 0 to 5 are alike in every code of the sequence.
* After a jump of 63 codes the level settles with the DAC's bias line, which
* takes about eight cycles to come within 0.001 LSB. With three cycles the
* lower code of each carry was still short, and the carries read 0.03 LSB
* high without mismatch.
Vc7 c7_in 0 pulse({vdd} 0 653n 50p 50p 639.95n 1280n)
Vc6 c6_in 0 pulse({vdd} 0 333n 50p 50p 319.95n 640n)
Vc5 c5_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc4 c4_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc3 c3_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc2 c2_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc1 c1_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
Vc0 c0_in 0 pulse({vdd} 0 173n 50p 50p 159.95n 320n)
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

* register starts at code 0
.ic v(xdac.xff7.s1)={vdd} v(xdac.xff6.s1)={vdd} v(xdac.xff5.s1)={vdd} v(xdac.xff4.s1)={vdd}
.ic v(xdac.xff3.s1)={vdd} v(xdac.xff2.s1)={vdd} v(xdac.xff1.s1)={vdd} v(xdac.xff0.s1)={vdd}
.nodeset v(xdac.xff7.s1)={vdd} v(xdac.xff6.s1)={vdd} v(xdac.xff5.s1)={vdd} v(xdac.xff4.s1)={vdd}
.nodeset v(xdac.xff3.s1)={vdd} v(xdac.xff2.s1)={vdd} v(xdac.xff1.s1)={vdd} v(xdac.xff0.s1)={vdd}

.option method=trap klu

.control
save i(vmeter) v(vdd) v(xdac.q7) v(xdac.q6) v(xdac.q5) v(xdac.q4) v(xdac.q3) v(xdac.q2) v(xdac.q1) v(xdac.q0)
tran 1n 1300n

* levels
* Each level is the mean over the last 8 ns before the register takes the
* next code, the window that bench dac uses. The register's outputs are read
* in the middle of the window, so that the script can check the code held.
* echo keeps six digits, so each level is printed as its rise above code 0
* in uA, which resolves 0.001 LSB.
let codes = vector(8)
let codes[0] = 0
let codes[1] = 63
let codes[2] = 64
let codes[3] = 127
let codes[4] = 128
let codes[5] = 191
let codes[6] = 192
let codes[7] = 255
meas tran supply_v avg v(vdd) from=20n to=1300n
echo "dac_supply $&supply_v"
let k = 0
while k < 8
  let t_from = (160*k + 171)*1e-9
  let t_to = (160*k + 179)*1e-9
  let t_read = (160*k + 175)*1e-9
  meas tran i_code avg i(vmeter) from=$&t_from to=$&t_to
  meas tran q7 find v(xdac.q7) at=$&t_read
  meas tran q6 find v(xdac.q6) at=$&t_read
  meas tran q5 find v(xdac.q5) at=$&t_read
  meas tran q4 find v(xdac.q4) at=$&t_read
  meas tran q3 find v(xdac.q3) at=$&t_read
  meas tran q2 find v(xdac.q2) at=$&t_read
  meas tran q1 find v(xdac.q1) at=$&t_read
  meas tran q0 find v(xdac.q0) at=$&t_read
  if k = 0
    let i_zero = i_code
    let pedestal = i_zero*1e6
    echo "dac_pedestal_ua $&pedestal"
  end
  let rise = (i_code - i_zero)*1e6
  let code = codes[k]
  echo "dac_level $&code $&rise $&q7 $&q6 $&q5 $&q4 $&q3 $&q2 $&q1 $&q0"
  let k = k + 1
end
.endc
