tuning: ring frequency of every band at DAC codes 0 and 255
* The bias, DAC, filter and VCO run together with the output buffer and the
* divider's input load on ring_out. Code and band bits are static levels from
* kit inverters.

.param code=0 band=31 kick=0.8

* supplies, the VCO on its own to read its current
Vdd vdd 0 {vdd}
Vvco vdd_vco 0 {vdd}

* 50 MHz reference behind a kit inverter
* The source starts low, so ref_clk falls at 1 ns and the DAC register loads
* the code at once.
Vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Xref_drv ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2

* code bits
Vc7 c7_in 0 {vdd*(1 - (floor(code/128) - 2*floor(code/256)))}
Vc6 c6_in 0 {vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
Vc5 c5_in 0 {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
Vc4 c4_in 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
Vc3 c3_in 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
Vc2 c2_in 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
Vc1 c1_in 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
Vc0 c0_in 0 {vdd*(1 - (code - 2*floor(code/2)))}
Xc7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_2
Xc6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_2
Xc5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_2
Xc4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_2
Xc3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_2
Xc2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
Xc1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
Xc0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2

* band bits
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

* tuning path
Xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias
Xdac vdd 0 ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac
Xlpf 0 iout vctrl pll_lpf
Xvco vdd_vco 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco

* ring_out loads: divider input, output buffer into the tree
* A capacitor stands in for the divider, sized by the charge its clock input
* draws on a full swing (2.85 fF at tt, 2.87 at ss_hot, 2.88 at ff_cold). Its
* 217 devices took 30% of the run time and moved the frequency by under 0.02%.
Cdiv ring_out 0 2.85f
Xobuf vdd 0 ring_out clk_out pll_obuf
Ctree clk_out 0 200f

* wire estimates between blocks
Cw_iout iout 0 4f
Cw_vctrl vctrl 0 4f
Cw_ring ring_out 0 6f

* measurement check, a rising crossing of 0.9 V every 2 ns
* A behavioural source sets no breakpoints, so time steps fall across its
* edges as they do across the ring's.
Bcheck check 0 v = 0.9 + 0.9*tanh(8*sin(2*pi*500e6*time))

* start-up state
* The DAC register's slave latches start at the code, so the initial operating
* point already holds the settled filter (vctrl = iout * R0) and no run waits
* for the 8 and 16 MHz poles. drift_mv reports how far vctrl moves while the
* ring runs.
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

* The ring starts from p1 held 50 mV under its metastable level (kick, from an
* operating point of each code). A larger kick leaves a slow tail of about
* 0.5% on the period for 5 ns.
.ic v(xvco.p1)={kick}

.option method=trap klu

.control
setplot const
let fa = vector(32)*0 - 1
let fb = vector(32)*0 - 1
let vset = vector(2)*0
let kicks = vector(2)*0
let drift_mv = 0
let check_mhz = 0

* band table
* Bands run upwards, so the band below bounds a band's frequency from under.
* A run lasts 4 periods at 0.97 times that bound, with a step of 1/50 of a
* period at 1.05 times it, and the frequency is one period of ring_out after
* the first two. Band 0 at code 0 assumes 120 MHz. Band bits change by
* alter, which needs no reset of the netlist.
let side = 0
foreach cd 0 255
  alterparam code = $cd
  alterparam band = 31
  reset
  save v(xvco.p1) v(ring_out) v(vctrl) v(vdd) i(vvco)
  op
  let kick = v(xvco.p1) - 0.05
  let level = v(vdd)
  set s_kick = "$&kick"
  set s_level = "$&level"
  setplot const
  destroy all
  let kicks[side] = $s_kick
  let vdd_level = $s_level
  alterparam kick = $s_kick
  reset

  let b = 0
  while b < 32
    if side = 0
      let f_low = 120
      if b > 0
        let f_low = 0.97*fa[b - 1]
      end
    else
      let f_low = 0.97*fa[b]
      if b > 0
        let f_low = (f_low + 0.97*fb[b - 1] + abs(f_low - 0.97*fb[b - 1]))/2
      end
    end
    let t_stop = 4/f_low*1e-6
    let t_from = 2/f_low*1e-6
    let t_max = 1/(50*1.05*f_low)*1e-6
    if side = 0 & b = 0
      let t_max = 1/(50*600)*1e-6
    end
    let bit4 = vdd_level*(1 - (floor(b/16) - 2*floor(b/32)))
    let bit3 = vdd_level*(1 - (floor(b/8) - 2*floor(b/16)))
    let bit2 = vdd_level*(1 - (floor(b/4) - 2*floor(b/8)))
    let bit1 = vdd_level*(1 - (floor(b/2) - 2*floor(b/4)))
    let bit0 = vdd_level*(1 - (b - 2*floor(b/2)))
    alter vb4 dc = $&bit4
    alter vb3 dc = $&bit3
    alter vb2 dc = $&bit2
    alter vb1 dc = $&bit1
    alter vb0 dc = $&bit0
    save v(xvco.p1) v(ring_out) v(vctrl) v(vdd) i(vvco) v(check)
    tran 10p $&t_stop 0 $&t_max

    * period
    * A crossing inside the first step after td comes out early by up to a
    * step (1.2% at ff_cold in band 0), so t1 is found again from half a
    * period before it. The first run also measures the check source from one
    * maximum step before its crossing at 4 ns, where the fault usually shows.
    set probes = ( ring_out )
    let levels = vector(2)*0 + v(vdd)[0]/2
    let delays = vector(2)*0 + t_from
    if side = 0 & b = 0
      set probes = ( check ring_out )
      let levels[0] = 0.9
      let delays[0] = 4e-9 - t_max
    end
    let k = 0
    foreach probe $probes
      let level_k = levels[k]
      let delay_k = delays[k]
      meas tran t_first when v($probe)=$&level_k rise=1 td=$&delay_k
      meas tran t2 when v($probe)=$&level_k rise=2 td=$&delay_k
      let t_back = t2 - 1.5*(t2 - t_first)
      meas tran t1 when v($probe)=$&level_k rise=1 td=$&t_back
      let fr = 1/(t2 - t1)/1e6
      if k = 0
        let fr_first = fr
      end
      let k = k + 1
    end
    set s_check = "$&fr_first"
    meas tran vc_max max v(vctrl) from=0 to=$&t2
    meas tran vc_min min v(vctrl) from=0 to=$&t2
    let fr = 1/(t2 - t1)/1e6
    let dv = (vc_max - vc_min)*1000
    let vc_start = v(vctrl)[0]
    set s_fr = "$&fr"
    set s_vc = "$&vc_start"
    set s_dv = "$&dv"
    setplot const
    destroy all
    if $s_dv > drift_mv
      let drift_mv = $s_dv
    end
    if side = 0 & b = 0
      let check_mhz = $s_check
    end
    if side = 0
      let fa[b] = $s_fr
    else
      let fb[b] = $s_fr
    end
    let vset[side] = $s_vc
    let b = b + 1
  end
  let side = side + 1
end

* figures
* Passes 1 to 3 run the same arithmetic on tables with known answers: the
* narrower band of the worst pair on its left, then on its right, then a
* missing entry. Pass 4 is the measured table. fa is code 0, fb code 255,
* both in MHz, band 31 fastest.
let failures = 0
foreach pass 1 2 3 4
  let ps = $pass
  let wa = 405 + 20*vector(32)
  let wb = wa + 60
  if ps = 1
    let wb[10] = wa[10] + 30
  end
  if ps = 2
    let wa[10] = wb[10] - 30
  end
  if ps = 3
    let wb[10] = wa[10] + 30
    let wb[20] = -1
  end
  if ps = 4
    let wa = fa
    let wb = fb
  end

  let bad = 0
  let i = 0
  while i < 32
    if wa[i] <= 0 | wb[i] <= 0
      let bad = bad + 1
    end
    let i = i + 1
  end

  * span (f255 - f0)/f0 of each band
  let span = 100*(wb - wa)/wa
  let span_min = vecmin(span)
  let span_max = vecmax(span)
  let fmin = vecmin(wa)
  let fmax = vecmax(wb)

  * overlap of bands k and k+1 over the narrower of the two
  let width_lo = wb[0,30] - wa[0,30]
  let width_hi = wb[1,31] - wa[1,31]
  let narrower = (width_lo + width_hi - abs(width_lo - width_hi))/2
  let overlap = vecmin(100*(wb[0,30] - wa[1,31])/narrower)

  * band whose DAC range centre is nearest 1000 MHz
  let centre = (wa + wb)/2
  let band_1000 = -1
  let nearest = 1e9
  let i = 0
  while i < 32
    if abs(centre[i] - 1000) < nearest
      let nearest = abs(centre[i] - 1000)
      let band_1000 = i
    end
    let i = i + 1
  end

  * kt_ps_per_code is N*KT at N = 20 in band_1000: 20*(1/f0 - 1/f255)/255,
  * the change per DAC code of 20 ring periods, one reference cycle at 1 GHz
  let kt = 20*(1/wa[band_1000] - 1/wb[band_1000])/255*1e6

  if ps = 1
    let failures = failures + (bad ne 0) + (abs(fmin - 405) gt 1e-6) + (abs(fmax - 1085) gt 1e-6)
    let failures = failures + (abs(overlap - 33.33333) gt 1e-3) + (abs(span_min - 4.958678) gt 1e-4)
    let failures = failures + (abs(span_max - 14.814815) gt 1e-4) + (band_1000 ne 28) + (abs(kt - 4.757621) gt 1e-4)
  end
  if ps = 2
    let failures = failures + (bad ne 0) + (abs(overlap - 33.33333) gt 1e-3) + (abs(span_min - 4.724409) gt 1e-4)
  end
  if ps = 3
    let failures = failures + (bad ne 1)
  end
end
let failures = failures + (abs(check_mhz - 500) gt 0.5)
echo "check_period_mhz = $&check_mhz"
echo "figure_selftest_failures = $&failures"
echo "invalid_bands = $&bad"

* code for 1000 MHz
* Two steps of regula falsi on the period inside band_1000, starting from its
* codes 0 and 255, then the same interpolation once more without a run. The
* kick for a code between the ends is interpolated between theirs.
if failures = 0 & bad = 0
  let code_lo = 0
  let code_hi = 255
  let f_lo = fa[band_1000]
  let f_hi = fb[band_1000]
  let code_run = 0
  let f_run = 0
  let ivco_ma = 0
  let step_count = 0
  while step_count < 2
    let guess = floor(code_lo + (code_hi - code_lo)*(1/f_lo - 0.001)/(1/f_lo - 1/f_hi) + 0.5)
    let code_run = (guess + code_lo + 1 + abs(guess - code_lo - 1))/2
    let code_run = (code_run + code_hi - 1 - abs(code_run - code_hi + 1))/2
    let kick = kicks[0] + (kicks[1] - kicks[0])*code_run/255
    let f_low = 0.97*f_lo
    let t_stop = 4/f_low*1e-6
    let t_from = 2/f_low*1e-6
    let t_max = 1/(50*1.05*f_hi)*1e-6
    alterparam band = $&band_1000
    alterparam code = $&code_run
    alterparam kick = $&kick
    reset
    save v(xvco.p1) v(ring_out) v(vctrl) v(vdd) i(vvco)
    tran 10p $&t_stop 0 $&t_max
    let half = v(vdd)[0]/2
    meas tran t_first when v(ring_out)=$&half rise=1 td=$&t_from
    meas tran t2 when v(ring_out)=$&half rise=2 td=$&t_from
    let t_back = t2 - 1.5*(t2 - t_first)
    meas tran t1 when v(ring_out)=$&half rise=1 td=$&t_back
    meas tran iv avg i(vvco) from=$&t1 to=$&t2
    let fr = 1/(t2 - t1)/1e6
    let ima = -iv*1000
    set s_fr = "$&fr"
    set s_ima = "$&ima"
    setplot const
    destroy all
    let f_run = $s_fr
    let ivco_ma = $s_ima
    if f_run < 1000
      let code_lo = code_run
      let f_lo = f_run
    else
      let code_hi = code_run
      let f_hi = f_run
    end
    let step_count = step_count + 1
  end
  let code_1000 = code_lo + (code_hi - code_lo)*(1/f_lo - 0.001)/(1/f_lo - 1/f_hi)

  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_pct = $&overlap"
  echo "span_min_pct = $&span_min"
  echo "span_max_pct = $&span_max"
  echo "kt_ps_per_code = $&kt"
  echo "band_1000 = $&band_1000"
  echo "code_1000 = $&code_1000"
  echo "code_run = $&code_run"
  echo "f_code_run_mhz = $&f_run"
  echo "vco_current_ma = $&ivco_ma"
  let v0 = vset[0]
  let v1 = vset[1]
  echo "vctrl_code0_v = $&v0"
  echo "vctrl_code255_v = $&v1"
  echo "drift_mv = $&drift_mv"
  let i = 0
  while i < 32
    let x0 = fa[i]
    let x1 = fb[i]
    echo "f0_mhz_band$&i = $&x0"
    echo "f255_mhz_band$&i = $&x1"
    let i = i + 1
  end
end
.endc
