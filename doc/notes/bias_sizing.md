# Bias cell

The bias is an NMOS beta multiplier (MN1, MN2 with K = 4) under a matched PMOS mirror (MP1, MP2), with a res_high_po source resistor of four 0.69/60 units (about 115 kohm). At 0.5 uA per branch the NMOS pair runs in weak inversion, so the loop sets gm = ln(K)/R and the current rises with absolute temperature. IREF1 and IREF2 are sinks of four MN1 units each, so each carries four times the branch current.

res_high_po was chosen over xhigh_po because ngspice keeps its temperature coefficient, so the simulated current over temperature is the real one, and because it cannot fall into the false operating point of the xhigh_po model. The width of 0.69 um is a kit precision width at the edge of the current-crowding term.

The start-up leg (MSE, MS1, MS2) is a weak inverter on the NMOS gate node. While the core is off, MS1 pulls st high and MS3 sinks current from the PMOS gate into the NMOS gate node. Once the core runs, MS2 holds st at a few millivolts and the leg draws 57 nA at tt. EN low pulls the NMOS gates to VSS, the PMOS gates to VDD and st to VSS, and opens the start-up leg, so every current stops.

## Results

Transient from all nodes at 0 V (`.ic`, `uic`), VDD ramped from 0 to full in 10 us starting at 1 us, EN following the supply through 1 kohm, EN low at 40 us and high again at 60.3 us. Each output drives a pfet_01v8 diode of W/L = 4/2 to VDD and 0.2 pF. The settling time is the time after which the output current stays within 1 % of its final value. Both outputs are identical to the digits shown. Supply current is the value before the EN cycle, which equals the operating point.

| Corner | VDD (V) | T (C) | IREF1, IREF2 (uA) | Supply (uA) | Power (uW) | Settle from EN (us) | Settle from ramp end (us) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.991 | 5.034 | 9.06 | 0.76 | 0.25 |
| tt | 1.62 | 27 | 1.935 | 4.860 | 7.87 | 1.36 | 0.73 |
| tt | 1.98 | 27 | 2.043 | 5.253 | 10.40 | 0.72 | 0.27 |
| slow_cold | 1.62 | -40 | 1.395 | 3.508 | 5.68 | 4.44 | 3.87 |
| fast_hot | 1.98 | 85 | 2.730 | 7.048 | 13.96 | 0.65 | 0.21 |
| ss crossing | 1.98 | -40 | 1.498 | 3.829 | 7.58 | 0.54 | 0.31 |
| ff crossing | 1.62 | 85 | 2.611 | 6.573 | 10.65 | 0.90 | 0.17 |

After EN rises, the outputs overshoot to 4.72 uA at fast_hot and 3.44 uA at tt, 1.98 V for a few hundred nanoseconds before they settle. With EN low the operating point gives 5 pA per output and 0.03 nA of supply current at tt, and 23 pA and 1.6 nA at fast_hot.

The current follows temperature, from 1.40 uA at slow_cold to 2.73 uA at fast_hot. That is the intended behaviour of a constant-gm reference in weak inversion, and the consumers must accept that range.
