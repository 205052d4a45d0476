# VCO: PMOS threshold at twice minimum length

The first V-to-I summed its current in a diode of pfet_01v8 at L = 0.3 um, and the ring's PMOS starving devices used the same device. In this kit the threshold of pfet_01v8 rises steeply with length. At tt it needs 1.22 V of Vsg for 10 uA/um at L = 0.3 um against 0.91 V at L = 0.15 um, and 1.29 V at ff_cold. The diode then left the V-to-I transistor's drain at about 0.55 V, which put it in triode, so the current stopped rising above vctrl = 1.1 V and the tuning curve bent over. The same margin was missing at 1.71 V in the ring stages.

The starving devices and their diodes are now pfet_01v8_lvt at 0.35 um, its minimum length, which needs 0.65 V for 10 uA/um at every corner. The bias input diodes are pfet_01v8_lvt at 1 um, so the ibias pins stay above vdd - 1 V as the bias block requires. The figures come from a private DC sweep of single devices at the three corners.
