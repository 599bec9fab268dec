"""gotjoule measurement code: the sensitivity search, the inductor tuning and their waveform tools."""
