# Offset bench: input current and bridge impedance

The offset bench holds int1 between a source network with the bridge's impedance and closes it with about 20 kohm of kit resistor beside each C1. CLK comes from a pulse source with 2 ns edges behind 1 kohm into clkgen, whose phases drive the choppers, and the bias cell gives IREF. EN rises 0.1 us into the run, so ENA rises on the second CLK edge (2.5 us). After five clocks the bench averages over one whole clock, with the window's ends in the middle of the CLK low phase:

| Figure | Meaning |
|---|---|
| vid_uv | average of A - B |
| pin_a_pa, pin_b_pa | average currents from A into the core's INP pin and from B into INN, through zero-volt probes |
| pin_offset_uv | their difference times the bridge impedance, 53.5 kohm |
| signed_offset_uv | vid_uv + pin_offset_uv |
| offset_uv | its magnitude, judged by the rows offset and offset_duty |

The deck prints the first three, and benches/offset.py, the bench's post script, converts them into the other three (tests/test_offset.py holds the conversion to a known current and sign).

## Why the pin current is added

Under resistive feedback a DC current that the input chopper injects into the virtual grounds (charge injection, clock feedthrough) only moves the output, while A - B stays at the voltage offset. In the converter C1 integrates that current, so the loop balances it with the bridge current. A current I drawn from A into the core looks to the loop like the bridge delivering I less into A, which is what A standing I times Rb higher would do, where Rb is the bridge impedance at A. The equivalent input offset is therefore (A - B) + Rb (I_A - I_B). The output shift is no measure of it, because the bench's own source and feedback resistors carry mismatch.

Rb is Rp, Rn and Rdac in parallel. An AC current into A of the bridge cell at tt, with the DAC in one state, read 53.48 kohm, so the bench uses 53.5 kohm. The probes sit between the bridge nodes and int1_core's pins, so C1's current is outside them.

## Source network

Each input has two res_generic_po resistors of 4 um by 8880 um, one to each rail, which gives 53.47 kohm at VDD/2 at tt. A network of the bridge's own types (Rp of generic_po to one rail, Rn of xhigh_po to the other, Rdac split to both rails) gives the same impedance, but at 27 C its Thevenin voltages at A and B differ by 5 mV. The feedback then moved the output by 10 mV, and with no mismatch at all the bench read -1.0 uV after 40 clocks, while A - B still moved by 1.75 uV for each mV of output during settling. With one resistor type the same run reads zero. The wide resistors keep the bench's own mismatch small against that sensitivity.

The feedback resistors were 100 kohm (a 6 us time constant with C1), and A - B took 20 clocks to come within 0.03 uV of its final value. At 20 kohm the time constant is 1.2 us. The output common mode then pulls the inputs' common mode by about a quarter of its own error, so the bench accepts inputs within 60 mV of VDD/2 (the 30 samples ranged from 0.859 to 0.912 V at tt).

## Simulation

The operating point is taken with EN low, and nodesets on the clock outputs guide it there. Without them gmin stepping drove one of clkgen's xhigh_po gap resistors out of the kit model's range ("out of range for ^"), which voids the run. Averages are integrals on the simulator's own time points (see measure_avg_time_step.md). One mismatch sample at duty 0.497 gave these figures against the number of settle clocks and the time step (reltol 1e-5, KLU):

| Settle clocks | Window clocks | Maximum step | vid_uv | pin current difference (pA) |
|---|---|---|---|---|
| 12 | 6 | 10 ns | -13.537 | -7.93 |
| 5 | 2 | 10 ns | -13.561 | -8.99 |
| 5 | 2 | 20 ns | -13.562 | -8.40 |
| 5 | 2 | 40 ns | -13.561 | -3.19 |
| 5 | 1 | 20 ns | -13.582 | -8.91 |
| 5 | 1 | 30 ns | -13.580 | -10.10 |
| 4 | 1 | 20 ns | -13.753 | -7.62 |
| 3 | 1 | 20 ns | -14.667 | -8.31 |

A reltol of 3e-5 moved the pin current by 4 pA. The bench runs 5 settle clocks, a window of one clock and a 30 ns maximum step, so it is within about 0.05 uV of the longest run.

## Results

Schematic, `signoff sim signoff/sorbit.toml offset --corner tt --samples 30 -j 1`, which runs the 30 samples of the offset row and the 60 of offset_duty:

| Row | Worst offset_uv | Worst sample | vid_uv range | pin current difference range (pA) | pin_offset_uv range |
|---|---|---|---|---|---|
| offset | 13.18 | 7 (vid -11.68, pin -1.50) | -11.68 to 8.57 | -37.4 to 44.3 | -2.00 to 2.37 |
| offset_duty, duty 0.497 | 32.26 | 11 | -27.29 to 32.23 | -37.1 to 38.5 | -1.98 to 2.06 |
| offset_duty, duty 0.503 | 37.40 | 19 (vid -37.09, pin -0.31) | -37.09 to 25.14 | -38.0 to 42.5 | -2.03 to 2.28 |

The pin current adds at most 2.4 uV to a sample (sigma about 1.0 uV), so the schematic's input chopper injects little. The duty-cycle rows are set by the raw offset that a CLK duty error leaves. The 90 runs took 15.8 CPU minutes (user time, while other simulations shared the machine), about 10.7 s a run.
