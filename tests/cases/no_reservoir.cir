* Probe circuit without a vrect node, so no waveform can be written
vsrc src 0 dc 0 sin(0 1 868e6)
rload src 0 1k
