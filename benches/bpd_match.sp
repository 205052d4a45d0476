bpd_match: the detector's flip point, one mismatch sample a run
* The sources and drivers are bench bpd's. toff is how far the div_in source
* leads the ref_clk source, and every trial also reads the lead at the
* detector's pins, since the drivers carry mismatch of their own.
* benches/match.py takes the offset at the pins from the trials printed here.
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
* The decision on the 25 ns edge is retimed at 35 ns and read at 44.5 ns,
* as in bench bpd. The ends of the window come first, then ten halvings of
* it about the point where the decision crosses half the supply. The lead at
* the pins is one trig-targ measure, since meas keeps seven digits of each
* edge's time and so only 0.01 ps of their difference.
let vsupply = @vdd[dc]
let half = 0.5*vsupply
set s_half = "$&half"
echo "bpd_supply $&vsupply"
echo "bpd_steps 10"
set low = -50e-12
set high = 50e-12
foreach side -1 1 0 0 0 0 0 0 0 0 0 0
  if $side = 0
    let middle = ($low + $high)/2
    set toff_now = "$&middle"
  else
    let window_end = $side*50e-12
    set toff_now = "$&window_end"
  end
  alterparam toff = $toff_now
  reset
  save v(early) v(ref_clk) v(div_in)
  tran 20p 45n
  meas tran decision find v(early) at=44.5n
  meas tran skew trig v(div_in) val=$s_half rise=2 targ v(ref_clk) val=$s_half rise=2
  echo "bpd_trial $toff_now $&skew $&decision"
  if $side = 0
    if decision > $s_half
      set high = "$toff_now"
    else
      set low = "$toff_now"
    end
  end
end
.endc
