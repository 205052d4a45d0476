# Layout: the ring's row did not fit its band

The compact floor plan draws the starving devices, the ring's inverters, the tap buffers and the three banks' switches in one row, because their nodes switch every cycle and a riser between bands would load them. The script stops if that row wraps. At a band width of 545 and then 560 um it stopped on XMns3. The row needed about 590 um, so the bands went to 600 um. Since the bank's devices moved to a band of their own, the ring's band is about 300 um long, and the bias devices fill six bands of 490 um.
