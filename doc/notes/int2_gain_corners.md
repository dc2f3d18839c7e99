# int2: gain spread over corners exceeds 10 %

## What was seen

The gain per clock, d(OUTP - OUTN)/dt times 2 us over (INP - INN), measured with a 0.3 V differential input and the comparator as load, is 0.988 at tt, 0.853 at slow_cold and 1.192 at fast_hot. The specification asks for 1 within about 10 % at every corner.

## Cause

G2 is set by the degeneration resistor and C2 by the MIM capacitors, so the gain follows 1/(R C2). The kit's res_high_po sheet moves by about 14 % and the MIM capacitance by about 11.5 % in the same direction at the res and cap corners, which gives close to 27 % before the temperature coefficient of res_high_po (+0.51e-3/K) takes some of it back. No poly type moves against the MIM capacitor, so the choice of resistor type can only narrow the spread a little. res_high_po was chosen because it has the lowest temperature coefficient and the smallest corner spread of the poly resistors.

## Status

Not fixed. Meeting 10 % at every corner needs a G2 that tracks C2, for example a bias current set by a switched capacitor from the clock, or a trim. The loop itself tolerates this range of int2 gain, and the modulator bench at each corner is the check that matters.

## Run

Scratch ngspice transient of int2 and the comparator (clocks held) at tt, slow_cold and fast_hot, with the signoff corner headers (process, supply, temperature, res and cap corners).
