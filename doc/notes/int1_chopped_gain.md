# int1: gain with the choppers running

The int1_gain bench runs int1 with its 60 pF C1, clkgen's chopper phases and the bias cell's IREF1, loaded by int2 and the comparator's feedforward pair. A DC servo of the bench holds the output difference at +0.2 V and then at -0.2 V through 330 kohm into the virtual grounds, and draws no current from the outputs. A - B and the output are averaged over whole clocks, and the gain is the output step over the A - B step.

## What was seen

| Corner | Drawn core, choppers running | Drawn core, chopper held in PH2 | Schematic core, choppers running |
|---|---|---|---|
| tt | 87.3 dB | | 90.2 dB |
| slow_cold | 82.6 dB | | 84.1 dB, negative |
| fast_hot | 70.2 dB | 71.8 dB | 70.9 dB |

The drawn core meets the 70 dB row at fast_hot by 0.2 dB. The low gain there is mostly the amplifier's own gain at 85 C and the fast corner, because with the chopper held still it is only 1.6 dB higher. Chopping costs little at this corner, so the switched-capacitor load of R8 is not what limits it. At the crossing corner of ff, 85 C and 1.62 V the drawn core gives 68.6 dB and misses the row (doc/crossings.md).

With the schematic core at slow_cold, A - B moved against the output, so the chopped int1 had a small regenerative leak in place of a loss. The drawn core shows a normal loss there. The bench prints the sign as `gain_sign`, and row int1_chopped_gain judges the size of the leak, 1 part in 16,000 in that case. Its cause was not traced.

## Bench failures met

Four first versions of the bench gave wrong figures, and the deck now avoids each of them.

- An average that started 5 ns before a CLK edge took in one chopper spike more than the other windows, which moved A - B by 12 uV. Every average now starts a quarter period after CLK rises and spans whole clocks.
- With the default reltol, A - B moved by up to 20 uV between tolerances. The deck uses reltol 1e-4 and chgtol 1e-15. Halving both moved the gain by 0.01 dB at fast_hot on the drawn core, and the A - B step by 0.14 uV at slow_cold on the schematic.
- A nodeset on the EN synchroniser did not hold it enabled at the operating point, so int1 sat powered down. The bench now starts with EN low, as the converter decks do, and the levels are taken after 14 and 24 clocks.
- With EN low, gmin stepping at the operating point took one of clkgen's xhigh_po gap resistors out of range at tt, which voids the run. Nodesets on the chopper phase nodes avoid it.

## Run

`signoff sim signoff/sorbit.toml int1_gain -j 2 --out build/blocks/int1_gain` at tt, slow_cold and fast_hot, 310 s of CPU for the three corners. The schematic figures are from the same bench before the core's layout was in the configuration. The held-chopper figure is from a scratch copy of the fast_hot deck whose clock stops after four clocks.
