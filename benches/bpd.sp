Bang-bang detector testbench: decision offset, aperture and resolution

* Sign convention: toff is how far the div_in edge leads the ref_clk edge.
* toff > 0 means div_in rises first, so early must be 1.
.param toff=0

.option method=trap reltol=1e-4 trtol=1

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* 50 MHz sources, ref_clk edges at 5, 25 and 45 ns
Vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Vdiv div_src 0 pulse(0 {vdd} {5n-toff} 50p 50p 9.95n 20n)

* equal drivers
Xref1 ref_src 0 0 vdrive vdrive ref_mid sky130_fd_sc_hd__inv_1
Xref2 ref_mid 0 0 vdrive vdrive ref_clk sky130_fd_sc_hd__inv_2
Xdiv1 div_src 0 0 vdrive vdrive div_mid sky130_fd_sc_hd__inv_1
Xdiv2 div_mid 0 0 vdrive vdrive div_in sky130_fd_sc_hd__inv_2

Xdut vdd 0 ref_clk div_in early pll_bpd

* logic input
Xload early 0 0 vdrive vdrive early_b sky130_fd_sc_hd__inv_1
Cw_early early 0 2f

.control
* The decision on the 25 ns edge is retimed at 35 ns and must be clean at
* 44.5 ns, 0.5 ns before the next edge. Clean means within 10% of a rail.
let vsupply = @vdd[dc]
let clean_high = 0.9*vsupply
let clean_low = 0.1*vsupply
let half = 0.5*vsupply
set failed = 0

* both ends of the search must give clean decisions of the right sign
alterparam toff = -50e-12
reset
tran 20p 45n
meas tran early_late find v(early) at=44.5n
if early_late > clean_low
  set failed = 1
end
alterparam toff = 50e-12
reset
tran 20p 45n
meas tran early_lead find v(early) at=44.5n
meas tran ref_edge when v(ref_clk)=$&half rise=2
meas tran div_edge when v(div_in)=$&half rise=2
if early_lead < clean_high
  set failed = 1
end
let skew = (ref_edge - div_edge)*1e12
set pin_skew = "$&skew"

if $failed = 1
  echo "no clean decision of the right sign at 50 ps either side"
  let offset_ps = 1000
  let offset_signed_ps = 1000
  let aperture_ps = 1000
  let resolve_ok = 0
else

  * edge of the clean-high region
  set low = -50e-12
  set high = 50e-12
  repeat 11
    let middle = ($low + $high)/2
    set trial = "$&middle"
    alterparam toff = $trial
    reset
    tran 20p 45n
    meas tran decision find v(early) at=44.5n
    if decision > clean_high
      set high = "$trial"
    else
      set low = "$trial"
    end
  end
  set high_edge = "$high"

  * edge of the clean-low region
  set low = -50e-12
  set high = 50e-12
  repeat 11
    let middle = ($low + $high)/2
    set trial = "$&middle"
    alterparam toff = $trial
    reset
    tran 20p 45n
    meas tran decision find v(early) at=44.5n
    if decision < clean_low
      set low = "$trial"
    else
      set high = "$trial"
    end
  end
  set low_edge = "$low"

  * 0.1 ps difference about the flip point
  let side = ($low_edge + $high_edge)/2 - 0.05e-12
  set trial = "$&side"
  alterparam toff = $trial
  reset
  tran 20p 45n
  meas tran below find v(early) at=44.5n
  set below = "$&below"
  let side = ($low_edge + $high_edge)/2 + 0.05e-12
  set trial = "$&side"
  alterparam toff = $trial
  reset
  tran 20p 45n
  meas tran above find v(early) at=44.5n

  * The aperture is the gap between the last clean-low and the first
  * clean-high offset, an upper bound that cannot read below the 0.05 ps step.
  let offset_signed_ps = ($low_edge + $high_edge)/2*1e12
  let offset_ps = abs(offset_signed_ps)
  let aperture_ps = ($high_edge - $low_edge)*1e12
  let resolve_ok = 0
  if $below < clean_low
    if above > clean_high
      let resolve_ok = 1
    end
  end
end

let pin_skew_ps = $pin_skew
print offset_ps offset_signed_ps aperture_ps resolve_ok pin_skew_ps
.endc
