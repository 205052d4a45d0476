bias start-up from a supply ramp

* supply ramp, 0 to vdd in 200 ns
Vdd vdd 0 pwl(0 0 200n {vdd})

Xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias

* receiving pmos diodes, as drawn in the DAC and the VCO
* The sinks carry their most current when cold, so regular-threshold diodes
* here would take the sinks out of saturation at the slow cold crossing,
* where the lvt diodes of the DAC and the VCO do not.
Vm_dac vdd src_dac 0
Xl_dac ibias_dac ibias_dac src_dac src_dac sky130_fd_pr__pfet_01v8_lvt w=1 l=4 mult=412 m=412 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_vi vdd src_vi 0
Xl_vi ibias_vi ibias_vi src_vi src_vi sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Vm_ring vdd src_ring 0
Xl_ring ibias_ring ibias_ring src_ring src_ring sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.option method=trap

.control
tran 1n 5u 0 1n
let tstop = 5u

* The start-up time runs from the supply's 90% point to the first sample after
* which every output stays within 5% of its end value. An output that ends under
* half its nominal current (or with the wrong sign) has not started, and the
* time is then the whole run. Cases 1 to 5 put the same code through synthetic
* waveforms with known answers, and a wrong answer stops the run with an error.
let ts = vector(5001)*1n
let vs = 1.8*((ts/200n)*(ts lt 200n) + (ts ge 200n))

foreach case 0 1 2 3 4 5
  if $case eq 0
    let tc = time
    let vc = v(vdd)
    let ac = i(vm_dac)
    let bc = i(vm_vi)
    let cc = i(vm_ring)
    let expect = 0
  end
  if $case eq 1
    let tc = ts
    let vc = vs
    let x = (ts - 500n)/100n
    let ac = 10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 300n)/100n
    let bc = 10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 200n)/100n
    let cc = 20u*(x ge 0)*(1 + 0.3*exp(-x*(x ge 0)))
    let expect = 415n
  end
  if $case eq 2
    let tc = ts
    let vc = vs
    let x = (ts - 200n)/100n
    let ac = 10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 300n)/100n
    let bc = 10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 600n)/100n
    let cc = 20u*(x ge 0)*(1 + 0.3*exp(-x*(x ge 0)))
    let expect = 599.2n
  end
  if $case eq 3
    let tc = ts
    let vc = vs
    let x = (ts - 100n)/100n
    let ac = 10u*(x ge 0)*(1 + 0.3*exp(-x*(x ge 0)))
    let x = (ts - 800n)/100n
    let bc = 10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 300n)/100n
    let cc = 20u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let expect = 715n
  end
  if $case eq 4
    let tc = ts
    let vc = vs
    let ac = 0*ts + 10p
    let bc = 0*ts + 10p
    let cc = 0*ts + 20p
    let expect = tstop
  end
  if $case eq 5
    let tc = ts
    let vc = vs
    let x = (ts - 500n)/100n
    let ac = -10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 300n)/100n
    let bc = -10u*(x*(x gt 0)*(x lt 1) + (x ge 1))
    let x = (ts - 200n)/100n
    let cc = -20u*(x ge 0)*(1 + 0.3*exp(-x*(x ge 0)))
    let expect = tstop
  end

  let last = length(tc) - 1
  let t90 = vecmin(tc + 1*(vc lt 0.9*vc[last]))
  let af = ac[last]
  let bf = bc[last]
  let cf = cc[last]
  let started = (af gt 5u) and (bf gt 5u) and (cf gt 10u)
  let bad = (abs(ac - af) gt 0.05*abs(af)) or (abs(bc - bf) gt 0.05*abs(bf)) or (abs(cc - cf) gt 0.05*abs(cf))
  let tbad = vecmax(bad*tc)
  let tgood = vecmin(tc + 1*(tc le tbad))
  let tstart = started*(tgood - t90) + (1 - started)*tstop

  if $case gt 0
    if abs(tstart - expect) gt 3n
      echo "ERROR: start-up measure case $case gave $&tstart s, expected $&expect s"
    end
  end
  if $case eq 0
    let startup_us = tstart*1e6
    let ibias_dac_ua = af*1e6
    let ibias_vi_ua = bf*1e6
    let ibias_ring_ua = cf*1e6
    let power_mw = -i(vdd)[last]*v(vdd)[last]*1e3
  end
end

print startup_us
print ibias_dac_ua
print ibias_vi_ua
print ibias_ring_ua
print power_mw
.endc
