Divider testbench: ratio for N = 12 to 20 at 1 GHz and 1.6 GHz, high time, delay and power

* N steps from 12 to 20 in one run, in phases of 2N + 12 input cycles. The
* first phase has 22 more, since the divider has no reset and starts from the
* operating point. Phase k starts at input cycle start[k] below.
.param fin=1e9
.param t1={58.37/fin} t2={96.37/fin} t3={136.37/fin} t4={178.37/fin}
.param t5={222.37/fin} t6={268.37/fin} t7={316.37/fin} t8={366.37/fin}

.option method=trap

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* input clock
* Source corners are kept off the 0.02/fin time-step grid: a corner that
* lands on it within rounding stalled a run at ss_hot (time step 2.5e-23).
Vclk clk_src 0 pulse(0 {vdd} 0.213n 50p 50p {0.5/fin-50p} {1/fin})
Xclk1 clk_src 0 0 vdrive vdrive clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdrive vdrive clk_in sky130_fd_sc_hd__inv_4

* program, through kit inverters
Vn4 n4_src 0 pwl(0 {vdd} {t4} {vdd} {t4+100p} 0)
Vn3 n3_src 0 pwl(0 0 {t4} 0 {t4+100p} {vdd})
Vn2 n2_src 0 pwl(0 0 {t4} 0 {t4+100p} {vdd} {t8} {vdd} {t8+100p} 0)
Vn1 n1_src 0 pwl(0 {vdd} {t2} {vdd} {t2+100p} 0 {t4} 0 {t4+100p} {vdd} {t6} {vdd} {t6+100p} 0 {t8} 0 {t8+100p} {vdd})
Vn0 n0_src 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0 {t2} 0 {t2+100p} {vdd} {t3} {vdd} {t3+100p} 0
+ {t4} 0 {t4+100p} {vdd} {t5} {vdd} {t5+100p} 0 {t6} 0 {t6+100p} {vdd} {t7} {vdd} {t7+100p} 0
+ {t8} 0 {t8+100p} {vdd})
Xn4 n4_src 0 0 vdrive vdrive n4 sky130_fd_sc_hd__inv_1
Xn3 n3_src 0 0 vdrive vdrive n3 sky130_fd_sc_hd__inv_1
Xn2 n2_src 0 0 vdrive vdrive n2 sky130_fd_sc_hd__inv_1
Xn1 n1_src 0 0 vdrive vdrive n1 sky130_fd_sc_hd__inv_1
Xn0 n0_src 0 0 vdrive vdrive n0 sky130_fd_sc_hd__inv_1

Xdut vdd 0 clk_in n4 n3 n2 n1 n0 div_out pll_div

* detector input (the first inverter of pll_bpd) and 10 fF of wire
Xload_p div_load div_out vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_n div_load div_out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_div div_out 0 10f

* Known answers for the measurement, checked in the N = 20 phase: period 20
* cycles and high 10, then a period of 21 and a high time of 11 that must
* both count as wrong.
Vgood good 0 pulse(0 {vdd} {0.3137/fin} 50p 50p {10/fin-50p} {20/fin})
Vlong long 0 pulse(0 {vdd} {0.3137/fin} 50p 50p {10/fin-50p} {21/fin})
Vwide wide 0 pulse(0 {vdd} {0.3137/fin} 50p 50p {11/fin-50p} {20/fin})

.control
let vsupply = @vdd[dc]
let half = 0.5*vsupply
compose start values 0 58 96 136 178 222 268 316 366 418
set errors = 0
set high_min = 1000
set high_max = 0
set check = 1

foreach freq 1e9 1.6e9
  alterparam fin = $freq
  reset
  let step = 0.02/$freq
  let stop = start[9]/$freq
  tran $&step $&stop

  let k = 0
  while k lt 9
    let n = 12 + k
    let settle = 10
    if k = 0
      let settle = 32
    end
    let window = (start[k] + settle)/$freq
    let phase_end = start[k+1]/$freq

    * One period and its high time, after the settling time. The high time
    * of div_out is floor(N/2) input cycles.
    let rise1 = 0
    let rise2 = 0
    let fall1 = 0
    meas tran rise1 when v(div_out)=$&half rise=1 td=$&window
    meas tran fall1 when v(div_out)=$&half fall=1 td=$&rise1
    meas tran rise2 when v(div_out)=$&half rise=2 td=$&window
    let wrong = (abs((rise2 - rise1)*$freq - n) gt 0.25) | (rise2 gt phase_end)
    let wrong = wrong | (abs((fall1 - rise1)*$freq - floor(n/2)) gt 0.25)
    if wrong
      let count = $errors + 1
      set errors = "$&count"
      echo "wrong ratio at N $&n, fin $freq"
    end

    if $freq = 1e9
      let high_ns = (fall1 - rise1)*1e9
      if high_ns lt $high_min
        set high_min = "$&high_ns"
      end
      if high_ns gt $high_max
        set high_max = "$&high_ns"
      end
    end

    if ($freq = 1e9) & (n = 20)
      * delay from the clk_in edge that launched the div_out edge
      let before = rise1 - 1/$freq
      meas tran clk_edge when v(clk_in)=$&half rise=1 td=$&before
      let delay = (rise1 - clk_edge)*1e12
      set delay_ps = "$&delay"

      * power over one output period, 20 input cycles
      meas tran idd avg i(vdd) from=$&rise1 to=$&rise2
      let power = -idd*vsupply*1e3
      set power_mw = "$&power"

      * the same test on the known answers
      let which = 0
      foreach signal good long wide
        meas tran known_rise1 when v($signal)=$&half rise=1 td=$&window
        meas tran known_fall1 when v($signal)=$&half fall=1 td=$&known_rise1
        meas tran known_rise2 when v($signal)=$&half rise=2 td=$&window
        let known_wrong = abs((known_rise2 - known_rise1)*$freq - n) gt 0.25
        let known_wrong = known_wrong | (abs((known_fall1 - known_rise1)*$freq - floor(n/2)) gt 0.25)
        if (which = 0) & known_wrong
          set check = 0
        end
        if (which gt 0) & ~known_wrong
          set check = 0
        end
        let which = which + 1
      end
    end
    let k = k + 1
  end
end

let ratio_errors = $errors
let high_ns_min = $high_min
let high_ns_max = $high_max
let delay_ps = $delay_ps
let power_mw = $power_mw
let measure_check = $check
print ratio_errors high_ns_min high_ns_max delay_ps power_mw measure_check
.endc
