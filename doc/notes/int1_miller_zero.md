# int1: right-half-plane zero of the Miller capacitors

With 0.5 pF Miller capacitors taken straight from each output to X and Y, the differential loop read a phase margin of 35 degrees at tt with a unity-gain frequency of 14 MHz. The output stage's gm (about 150 uS in total at 4 uA) puts the right-half-plane zero gm/Cc near 24 MHz, which costs about 30 degrees at crossover.

A nulling resistor in series with each Miller capacitor fixes it: 50 kohm on the X side (output PMOS) and 25 kohm on the Y side (output NMOS), both high_po. The differential phase margin is now 79 to 86 degrees across tt, slow_cold and fast_hot, and 84 to 89 degrees at the two crossings (scratch runs with nominal res and cap). The crossover slope is shallow (about -10 dB a decade) because the zero lands close to crossover, and the gain margin is about 17 dB.
