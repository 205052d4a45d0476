vco: ring frequency of bands 0 and 31 at the middle of the tuning range
* pll_vco alone, fed by ideal bias currents at their nominal values.

Vdd vdd 0 {vdd}
Ivi ibias_vi 0 10u
Iring ibias_ring 0 20u

* vctrl at DAC code 128
* The DAC's current at code 128 (pedestal 231 uA and 128 steps of 0.35 uA)
* flows into a copy of the filter's R0, so vctrl follows the sheet
* resistance as the V-to-I's own reference does. A fixed vctrl would pull
* the res-high corner slow and the res-low corner fast.
Ivc 0 vctrl 275.8u
Xr0 vctrl 0 0 sky130_fd_pr__res_high_po w=1.41 l=13.1

* band bits, band 31 first
Vb4 band4 0 {vdd}
Vb3 band3 0 {vdd}
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}

Xvco vdd 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco

* divider and output buffer inputs
Cload ring_out 0 15f

* start kick on p1, about 100 fC
Istart 0 xvco.p1 pwl(0 0 10p 1m 110p 1m 120p 0)

* known answer, 800 MHz with edges like the ring's
Vknown known 0 pulse(0 {vdd} 0.3n 80p 80p 545p 1.25n)

.option method=trap

.control
let f_band = vector(2)*0
let f_known = 0
let vctrl_level = 0

* frequency over periods 2 to 6 of ring_out after 6 ns
* Both runs last 40 ns at 10 ps steps, which leaves room for band 0 down to
* about 150 MHz and gives 50 steps a period or more below 2 GHz.
let run = 0
while run < 2
  if run = 1
    alter vb4 dc = 0
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  save v(ring_out) v(known) v(vdd) v(vctrl)
  tran 10p 40n 0 10p
  let half = v(vdd)[0]/2
  meas tran ta when v(ring_out)=$&half rise=2 td=6n
  meas tran tb when v(ring_out)=$&half rise=6 td=6n
  let fr = 4/(tb - ta)/1e6
  set s_fr = "$&fr"
  if run = 0
    meas tran ka when v(known)=$&half rise=2 td=6n
    meas tran kb when v(known)=$&half rise=6 td=6n
    let fk = 4/(kb - ka)/1e6
    set s_fk = "$&fk"
    meas tran vc avg v(vctrl) from=1n to=5n
    set s_vc = "$&vc"
  end
  setplot const
  destroy all
  let f_band[run] = $s_fr
  if run = 0
    let f_known = $s_fk
    let vctrl_level = $s_vc
  end
  let run = run + 1
end

* margin of each end over its bound, the worse of the two
* Passes 1 to 3 run the arithmetic on pairs with known answers, the worse end
* low, then high, then an invalid entry. Pass 4 is the measured pair.
let failures = 0
foreach pass 1 2 3 4
  let ps = $pass
  if ps = 1
    let fhigh = 1100
    let flow = 500
  end
  if ps = 2
    let fhigh = 1200
    let flow = 580
  end
  if ps = 3
    let fhigh = 1100
    let flow = 0
  end
  if ps = 4
    let fhigh = f_band[0]
    let flow = f_band[1]
  end
  let bad = (fhigh le 0) + (flow le 0) + (fhigh le flow)
  let up = 100*(fhigh/1000 - 1)
  let down = 100*(1 - flow/600)
  let margin = (up + down - abs(up - down))/2
  if ps = 1
    let failures = failures + (bad ne 0) + (abs(margin - 10) gt 1e-9)
  end
  if ps = 2
    let failures = failures + (bad ne 0) + (abs(margin - 3.333333333) gt 1e-6)
  end
  if ps = 3
    let failures = failures + (bad ne 1)
  end
end
let failures = failures + (abs(f_known - 800) gt 0.5)
echo "figure_selftest_failures = $&failures"
echo "known_mhz = $&f_known"
echo "invalid_bands = $&bad"
let f31 = f_band[0]
let f0 = f_band[1]
echo "f_band31_mhz = $&f31"
echo "f_band0_mhz = $&f0"
echo "vctrl_v = $&vctrl_level"
if failures = 0 & bad = 0
  echo "cover_margin_pct = $&margin"
end
.endc
