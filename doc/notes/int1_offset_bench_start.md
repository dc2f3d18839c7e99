# int1: false operating point at the start of the offset bench

The first offset bench started both chopper phases low, so every chopper switch was open at the operating point. The operating point then put the outputs at 2 mV and the virtual grounds at 0.63 V, and the bench stopped on its own operating-point check. The phases now start with PH1 high (PH1 while CLK is high, from t = 0), so the operating point is the one of the first chopper phase.
