# Settling run: the stand-in saw vctrl without the ring's kickback

The settling run's stand-in for the ring was fitted against the mean vctrl of the open-loop runs of the whole
netlist. There the running ring kicks vctrl back through the V-to-I's gates and pulls its mean 0.1 to 0.3 mV
under the level that the DAC and filter alone give. The stand-in kicks nothing back, so in the settling run
vctrl sat at the level without the ring, and the stand-in ran that much fast at every code.

Read cycle by cycle, the runs showed it before the step. At tt (band 26, preset 118.11) the code stayed at 118
for the first 13 cycles while the phase drifted -0.7 ps a cycle, where the model, at the same code, drifted
+2.5 ps a cycle: the stand-in ran 0.14 code fast (0.15 mV). At ss_hot (band 31, preset 156.83) the open-loop
deck at code 156 read 0.841305 V at its operating point and 0.840980 V on average while the ring ran, and the
settling deck read 0.841305 V. The stand-in ran 0.33 code fast, about 5.8 ps a cycle, the integral path took
70 cycles to take that up, and the 100 ps step went on to -267 ps before it turned (lock_error 267.5 ps,
model_error 271.7%).

The open-loop runs now give the fit the vctrl of their operating point, before the ring starts, which is the
level the stand-in sees in the settling run. The frequencies are unchanged, so the preset still holds for the
transistor loop, whose ring does kick vctrl back. `signoff sim ... loop` on the drawn VCO of 21 December:

| Corner | lock_error before | after | model_error before | after |
|---|---|---|---|---|
| tt | 17.4 ps | 11.4 ps | 52.5% | 25.6% |
| ss_hot | 267.5 ps | 16.4 ps | 271.7% | 9.2% |

The "before" runs are on the VCO before the V-to-I was resized; the lock points moved with it (tt band 26 at
118.1 then 121.8, ss_hot band 31 at 156.8 then 205.3).
