# Layout: the ring's row did not fit its band

The compact floor plan draws the starving devices, the ring's inverters, the tap buffers and the three banks' switches in one row, because their nodes switch every cycle and a riser between bands would load them. The script stops if that row wraps. At a band width of 545 and then 560 um it stopped on XMns3. The row needs about 590 um, so the bands are now 600 um wide, and the bias devices fill the bands below at the same width.
