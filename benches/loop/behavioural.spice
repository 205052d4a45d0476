* Behavioural stand-ins for the analog blocks, same ports as the transistor cells.
* The loop was closed on these first; the loop bench swaps any of them in with --behavioural
* to find which transistor block breaks a run. None of them is part of the IP.

.model beh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.model beh_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model beh_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model beh_div d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
* control voltage in GHz
.model beh_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

.subckt pll_bias_behav vdd vss en ibias_dac ibias_vi ibias_ring
idac ibias_dac vss 10u
ivi ibias_vi vss 10u
iring ibias_ring vss 20u
.ends

* iout = 50 uA + code * 0.2 uA, register on the falling reference edge
.subckt pll_dac_behav vdd vss ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias iout
rbias vdd ibias 40k
aclk [ref_clk code7 code6 code5 code4 code3 code2 code1 code0] [dclk d7 d6 d5 d4 d3 d2 d1 d0] beh_adc
ainv dclk dclkb beh_inv
a7 d7 dclkb null null q7 null beh_dff
a6 d6 dclkb null null q6 null beh_dff
a5 d5 dclkb null null q5 null beh_dff
a4 d4 dclkb null null q4 null beh_dff
a3 d3 dclkb null null q3 null beh_dff
a2 d2 dclkb null null q2 null beh_dff
a1 d1 dclkb null null q1 null beh_dff
a0 d0 dclkb null null q0 null beh_dff
aout [q7 q6 q5 q4 q3 q2 q1 q0] [b7 b6 b5 b4 b3 b2 b1 b0] beh_dac
bi vdd iout I = 50u + 0.2u/1.8 * (128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))
.ends

* poles near 8 and 16 MHz, vctrl = iout * 10k
.subckt pll_lpf_behav vss iin vctrl
r0 iin vss 10k
r1 iin n1 10k
c1 n1 vss 1.6p
r2 n1 vctrl 10k
c2 vctrl vss 0.7p
.ends

* f = 1000 MHz * 1.04^(band - 16) * (1 + 0.64 * (vctrl - 0.756)), band 31 fastest as in pll_vco
.subckt pll_vco_behav vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out
rvi vdd ibias_vi 40k
rring vdd ibias_ring 40k
bctl fctl 0 V = pow(1.04, -16 + (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/1.8) * (1 + 0.64*(v(vctrl) - 0.756))
aosc fctl ring_d beh_osc
aout [ring_d] [ring_out] beh_dac
.ends

* divides by 20 whatever n[4:0] says
.subckt pll_div_behav vdd vss clk_in n4 n3 n2 n1 n0 div_out
ain [clk_in] [clk_d] beh_adc
adiv clk_d div_d beh_div
aout [div_d] [div_out] beh_dac
.ends

.subckt pll_bpd_behav vdd vss ref_clk div_in early
ain [ref_clk div_in] [ref_d div_d] beh_adc
ainv ref_d refb_d beh_inv
asample div_d ref_d null null sampled null beh_dff
aretime sampled refb_d null null early_d null beh_dff
aout [early_d] [early] beh_dac
.ends

.subckt pll_obuf_behav vdd vss in out
bo outi vss V = 0.9*(1 - tanh(20*(v(in) - 0.9)))
ro outi out 100
.ends
