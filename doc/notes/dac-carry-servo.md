# DAC: charge lost at the major carries

Toggling the code between 127 and 128 every reference cycle averaged 2.3 codes below the mean of the two held codes at tt (7.2 codes at ss_hot). A diode held the dump near 0.64 V while iout sat near 0.91 V, so every cell that was steered to iout first had to charge its drain node through 0.27 V, and that charge never reached the output. At a major carry about 128 units move at every edge.

The fix has two parts, and the carry error only came under 0.5 LSB with both.

## The dump servo

An amplifier now holds the dump at iout through a pmos follower into vss, with a standing current of 32 units so that the follower stays on at code 255. Each input is shifted down by an nmos follower, and the two followers are matched, so the pmos pair keeps working with iout from about 0.6 V up to about 1.3 V on a 1.71 V supply (the ac runs below reached 1.26 V). The loop has one slow pole (0.4 pF on the follower's gate). An ac run with the loop broken at the follower's gate gave 15 to 22 MHz unity gain and at least 61 degrees of phase margin at the codes checked (0 and 127 at tt; 63, 127 and 191 at tt with 125 C and 1.71 V; 63, 191 and 255 at ss_hot).

Four versions failed on the way:

| Version | What went wrong | Fix |
|---|---|---|
| nmos sink driven by the amplifier, capacitor on its gate | Both the amplifier's output and the dump are high-impedance nodes, so the loop had two poles near 1 MHz and oscillated at about 55 MHz with the dump swinging from 0.5 to 1.3 V. | A pmos follower makes the dump a low-impedance node, which leaves one slow pole. |
| pmos pair on iout and the dump directly | At ss_hot iout reaches 1.2 to 1.3 V, beyond the range of a pmos pair on 1.71 V. | Shift both inputs down by one Vgs with matched followers. |
| follower with its well on the dump | At ss_hot with a low dump current the follower's Vsg fell to about 0.17 V, the pair's output device left saturation, loop gain at 100 kHz fell to 3 dB and the dump sat 38 mV under iout (-0.28 LSB at 191/192). | The follower's well goes on vdd, and its width is halved, so the body effect raises Vsg. |
| lvt pmos pair | At tt, 125 C and 1.71 V the pair's source sat only 0.15 V above the follower's gate, so the output device still left saturation near full code. The loop gain at 100 kHz was 0 dB at code 191, the dump sat 47 mV under iout and the bench read -0.37 LSB at 127/128. | A regular-Vt pair, whose larger Vsg lifts the tail node. The tail keeps at least 0.2 V at 1.71 V with the dump up to 1.25 V, and the loop gain is 38 dB at every carry code checked. |

In that ac run the dump sat within 3 mV of iout at every carry code, and 6 mV above it at code 0 at tt, where the follower's gate is lowest. The carry error moves by about 0.02 LSB a mV at 127/128, so the amplifier's gain matters more than its speed.

## Matched switch edges

With the dump held, 127/128 still read -0.70 LSB at tt. The dump switch's gate used to be the inverse of the output switch's gate, one inverter later. A cell that was switched to iout therefore had both switches on for one inverter delay and shared its current with the dump, while a cell switched away stopped feeding iout at once. That costs about 100 ps of 128 units' current at every edge.

Each flop now has a second slave gate from the master's other node (m3), so q and qb switch together, and the output and dump switches are driven by equal inverters from q and qb. The edges of the two switches are then mirror images, and the charge that one group gives up during the transfer is what the other group gains. The keeper of the new slave node is q, so its state follows s1 wherever a bench sets the register through s1 at the operating point.

This first version read +0.25 LSB at 63/64 at ss_hot. q also drives the slave's keeper inverter and the new keeper gate, so its edge was later than qb's. Dummy loads of the same devices on qb removed it.

## Results

The dac bench (schematic, one corner a run) before and after the change, with each carry's error in LSB and the worst DNL. Before is the committed DAC and bias. After is this DAC with the bias block as it stood beside it (its DAC reference at 160 uA); the tt figure before comes from the same bench run in ngspice directly on the committed netlists.

| Corner | 63/64 before | 127/128 before | 191/192 before | 63/64 after | 127/128 after | 191/192 after | DNL before | DNL after | DAC power after |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.44 | -2.27 | -1.78 | -0.07 | -0.10 | -0.05 | 0.030 | 0.012 | 0.94 mW |
| ss_hot | -2.39 | -7.22 | -4.64 | 0.03 | -0.01 | 0.07 | 0.325 | 0.081 | 0.92 mW |
| ff_cold | -0.19 | -0.70 | -0.45 | 0.01 | -0.08 | 0.01 | 0.006 | 0.006 | 1.01 mW |
| ss, -40 C, 1.71 V | -0.37 | -0.94 | -0.52 | 0.01 | -0.17 | -0.08 | 0.005 | 0.012 | 0.59 mW |
| ff, 125 C, 1.71 V | -2.89 | -7.20 | -3.23 | 0.00 | -0.10 | -0.05 | 0.490 | 0.008 | 0.81 mW |

The servo draws about 40 uA (0.07 mW at 1.8 V). The rest of the rise in the DAC's power over the committed 0.61 mW at tt is the larger reference current.

While the design was in progress the carry runs alone were run on the committed bias block (the LSB taken as 0.35 uA):

| Version | Corner | 63/64 | 127/128 | 191/192 |
|---|---|---|---|---|
| servo only | tt | -0.28 | -0.70 | -0.26 |
| servo and matched edges | tt | 0.09 | 0.06 | 0.04 |
| the same | ss_hot | 0.25 | 0.15 | 0.05 |
| with dummy loads on qb | tt | -0.04 | -0.05 | -0.03 |
| the same | ss_hot | 0.02 | -0.06 | 0.02 |
| the same | ff_cold | 0.02 | -0.06 | 0.02 |

These versions still had the lvt pair.

The loop bench at ss_hot was run once on the committed blocks with this DAC (its reference at the committed 10 uA). The settling run, preset at code 127.33 on the carry, now holds lock with lock_error_ps 30.2 (the specification's limit is 30 ps), where it slipped before. The ten transistor cycles gave count_errors 0, sign_errors 0 and a spur of -63.8 dBc. The model's comparison in the same run read 1073%.
