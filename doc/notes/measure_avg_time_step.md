# Averages misread by the avg measure

ngspice's `meas tran ... avg` does not weigh the time points as the trapezoidal rule does, so where the time step changes at an edge its average is off. A test deck with a +-1 V square wave of 49.9 % duty cycle through an RC of 1 ns, run with a 50 ns maximum step, read +2.92 mV with the avg measure against -2.0 mV expected, and -1.996 mV from the integral. In the offset bench the same sample read -12.86, -10.34 and -2.96 uV of A - B with maximum steps of 20, 10 and 50 ns, where the waveforms agreed to 0.0002 uV of average.

Every average that a bench of this project takes over switching waveforms is now `integ()` of the vector, read at both ends of the window with `meas ... find ... at=`, and divided by the window. `integ()` sums the simulator's own time points by the trapezoidal rule, which is the rule that the transient uses for charge, so an average current through a probe equals the charge that passed. With it, the same offset sample read -13.561, -13.562 and -13.561 uV with maximum steps of 10, 20 and 40 ns. The offset, power and power_down benches use it.
