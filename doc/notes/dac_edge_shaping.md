# DAC edge shaping

Each NRZ edge of the DAC steps the current into int1's virtual ground by 2 VDD/Rdac, faster than int1 can follow, so A and B jump by about 120 mV differential for some 10 ns after each edge. The charge that the bridge conductance takes from C1 during that jump depends on the output current of int1's class-AB stage, so rising and falling edges do not cancel and the residual follows the signal.

Each Rdac is therefore drawn as two res_xhigh_po halves in series with a MIM capacitor from their midpoint to VSS. The current into A then follows a single exponential with time constant C Rdac/4, the same for rising and falling edges, and int1 follows it with a far smaller virtual-ground excursion. The DC ratio of the bridge is unchanged. benches/bench_bridge.inc, which the ends bench and the model's edge deck use, carries the same DAC.

| Element | Device | W/L (um) | Value at tt, 27 C |
|---|---|---|---|
| RDA1, RDB1 (virtual-ground side) | res_xhigh_po | 1.41 / 68.59 | 101.35 k |
| RDA2, RDB2 (switch side) | res_xhigh_po | 1.41 / 68.59 | 101.35 k |
| CDA, CDB (midpoints DMA, DMB to VSS) | cap_mim_m3_1 | 31.5 / 31.5 | 2.0 pF |

The time constant is 101 ns at tt, 131 ns at slow_cold (res and cap high) and 76 ns at fast_hot (res and cap low). At the next DAC edge, 2 us later, less than 1e-6 of the step is left, so each edge is complete before the next one.

## DC resistance

Two bodies carry two more heads (68 ohm each at W = 1.41 um) and lose one 59 nm length correction, so each half is 10 nm shorter than half of 137.2 um. An operating point at tt and 27 C with 0.9 V across each branch reads 202.706 kohm for one 137.2 um body and 202.701 kohm for the two halves (-2.4e-5). The xhigh_po model's substrate term reads the voltage of the body's second terminal. On the virtual-ground half that terminal is A, and on the switch half it is the midpoint, which moves by VDD/2 between the DAC states, so Rdac differs by about 2.4e-4 between D high and D low. That shifts mu by a constant of about 6e-5, which the replica bridges of the converter benches include and the first-order fit of the readout removes.

## Capacitor parasitics

The kit's cap_mim_m3_1 model holds the plate capacitance only, with no bottom-plate parasitic and no leakage. The bottom plate (c1, metal 3) is tied to VSS, so its capacitance to the substrate sits between VSS and the substrate tap and does nothing. The top plate's capacitance to nearby wiring adds to the 2 pF and only moves the time constant. A leakage current from a midpoint divides equally between the halves and moves the DAC current by half of it against 8.9 uA, so a mu error of 1e-6 needs about 18 pA.

## Edge charge

The model's edge deck (model/decks/edge.sp with benches/bench_bridge.inc at mu) gives the net charge on C1 of one rising plus one falling D edge, and the model bench prints the largest magnitude over -40, 27 and 85 C and mu = 0.25, 0.5 and 0.75 as `edge_charge_max_fc`. Project row edge_charge holds it to at most 0.3 fC at every corner.

The table gives the charge in fC a pair at mu = 0.25, 0.5 and 0.75, all with today's int1 core extracted from its layout. The 2 pF figures come from the model bench (`signoff sim signoff/sorbit.toml model --corner C -j 1 --out /work/runs/edge/model3_C`), the 1 pF figures from the same command on commit 5534689 with the bench bridge's nodeset below (/work/runs/edge/model2_C), and the single body from scratch runs of `model.blocks.simulate_edge` at the headers and netlists of the model2 runs with the bench bridge of commit 8010cb2 (/work/runs/edge/sweep/out_newdeck_base_C).

| Corner | T (C) | Single body | 1 pF | 2 pF |
|---|---|---|---|---|
| tt | -40 | -1.23 / -1.15 / -0.55 | -0.43 / -0.28 / 0.01 | -0.16 / -0.15 / -0.11 |
| tt | 27 | -1.44 / -1.02 / -0.62 | -0.54 / -0.24 / -0.03 | -0.22 / -0.11 / -0.06 |
| tt | 85 | -2.03 / -1.28 / -0.58 | -0.72 / -0.31 / 0.02 | -0.31 / -0.13 / -0.01 |
| slow_cold | -40 | -1.68 / -1.20 / -0.33 | -0.74 / -0.43 / 0.19 | -0.36 / -0.23 / -0.02 |
| slow_cold | 27 | -1.30 / -0.96 / -0.32 | -0.46 / -0.23 / 0.19 | -0.07 / -0.12 / 0.09 |
| slow_cold | 85 | -1.92 / -1.14 / -0.55 | -0.80 / -0.29 / 0.13 | -0.33 / -0.09 / 0.05 |
| fast_hot | -40 | -1.34 / -1.26 / -0.57 | -0.37 / -0.26 / 0.00 | -0.18 / -0.13 / -0.14 |
| fast_hot | 27 | -1.62 / -1.17 / -0.64 | -0.62 / -0.27 / 0.04 | -0.20 / -0.14 / -0.03 |
| fast_hot | 85 | -1.99 / -1.53 / -0.71 | -0.31 / -0.41 / -0.10 | 0.16 / -0.20 / -0.34 |

The largest charge falls from 2.03 fC with the single body to 0.80 fC with 1 pF and 0.36 fC with 2 pF (0.31 at tt, 0.36 at slow_cold, 0.34 at fast_hot), so row edge_charge is still open, by about 0.06 fC. Scratch runs with 4 pF (/work/runs/edge/sweep/out_newdeck_c4p_C) read at most 0.24 fC at tt and 0.22 fC at fast_hot, but -1.35 fC at slow_cold, -40 C and mu = 0.5. There the time constant is about 260 ns, and the tail of the last edge of the second window, one clock before its end, still carries an estimated 0.4 fC across the window boundary, so a capacitor that large cannot be judged by this deck, and its tail would reach the next DAC edge. The remaining charge of the 2 pF DAC is int1's own response to the shaped edge, which has not been separated further.

## Virtual ground and timing

| Run | Single body | 1 pF | 2 pF |
|---|---|---|---|
| ends, tt, mu = 0.15: vg_peak_mv / vg_settled_mv | 111 / 2.8 | 32.6 / 2.84 | 20.1 / 2.84 |
| ends, fast_hot, mu = 0.15: vg_peak_mv / vg_settled_mv | 142 / 4.1 | 44.5 / 4.08 | 36.4 / 4.08 |

The single-body figures are those of the README (CI run of commit 89b7f13). The other runs are `signoff sim signoff/sorbit.toml ends --corner C --at mu=0.15 -j 1 --out /work/runs/edge/ends_C` (1 pF) and the same into /work/runs/edge/ends2_C (2 pF), with the bridge from its schematic and the int1 core extracted. The settled virtual ground does not move, because int1's gain sets it. Every run had zero retiming misses and zero D glitches. The function error (400 clocks against the replica bridges, at most 0.01) read 2.27e-5 at tt and 3.46e-5 at fast_hot with 1 pF, and 2.73e-5 and 5.96e-5 with 2 pF, against 8.1e-5 and 1.5e-6 for the single body.

The comparator_timing bench, which loads the comparator with the bridge's DAC switches, reads a d_spread_ps of 0.71 ps at slow_cold with 1 pF and 2.24 ps with 2 pF against 25 ps (`signoff sim signoff/sorbit.toml comparator_timing --corner slow_cold -j 1 --out /work/runs/edge/ctiming_sc`, and ctiming2_sc). The bench's own tolerance_shift_ps reads 2.02 ps in the second run, so the two agree within the bench's resolution.

## Model figures

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| resolution_mk, simulated / card, single body (README) | 1.55 / 0.39 | 5.09 / 0.96 | 1.15 / 0.43 |
| resolution_mk, 2 pF | 0.84 / 0.23 | 1.24 / 0.28 | 0.80 / 0.22 |
| readout_error_mk, simulated / card, single body (README) | 3.3 / 2.6 | 6.1 / 1.5 | 26.1 / 7.3 |
| readout_error_mk, 2 pF | 4.70 / 3.51 | 3.87 / 1.57 | 18.0 / 14.2 |

The 2 pF runs are /work/runs/edge/model3_C. The single-body figures come from the CI run of commit 89b7f13, with the first edge deck. The readout error at fast_hot is largest at 85 C (18.0 mK), where int1's gain is 70.1 dB.

## Failures met

The first edge deck read the shaped DAC as worse than the single body: 4.87 against 3.33 fC a pair at tt, 85 C and mu = 0.25 with 1 pF, 24.8 against 21.2 fC at fast_hot, and 5.40 fC with 4 pF. Plain resistors in place of the xhigh_po halves moved the figure by 0.03 fC. Tighter tolerances (reltol 1e-4, chgtol 1e-15, a 10 ns step) and D edges 300 ns after CLK in place of 20 ns moved it by less than 0.1 fC, in scratch runs made without the sign-off's .spiceinit. The cause was the deck. Its two patterns (11000000 and 10001000 at mu = 0.25) put their ones at different mean positions, so int1's output had a different mean in the two windows, and int1's finite gain leaked a different charge through the bridge in each. That leak, half the bridge conductance times the difference of the integrated output over the gain, came to 0.1 to 22.6 fC (22.6 fC at fast_hot and 85 C, where the gain is 70.1 dB) and followed the figure over mu, temperature and corner. The model applies the same leak again through int1's gain. The single body's own edge charge is negative and partly cancelled the leak, so shrinking it raised the sum. With patterns whose ones sit at the same mean position, the two windows still differed by about 5 fC at fast_hot and 85 C, because the bench bridge's residual imbalance carries int1's output from one window to the next. The deck now runs the first pattern again after the second and compares the second window with the mean of the two others (model_blocks_decks.md), which reads the table above.

At slow_cold and -40 C the supply-off operating point that benches/bench_bridge.inc runs for its card factor printed `Error: 2.94273e+173, 2 out of range for ^` in the body expression of RDB2 before gmin stepping found the solution, and the model bench stopped on the error. The midpoints hang between two behavioural bodies and a capacitor, with no other DC path, and the Newton steps before gmin stepping overflowed the body expression there. A `.nodeset` of both midpoints at ground inside the bench bridge removed the error, and the charge of that run stayed at 0.33 fC. The converter deck with the cell's bridge at slow_cold (100 clocks at -40 and 85 C) found its operating points without error.

Scratch edge runs made without the sign-off's .spiceinit (ngbehavior hsa among others) read up to 0.2 fC away from the same runs with it, and 3.5 fC away with 4 pF in the first deck. Every other figure in this note was made with it.

A modulator run with `--at clocks=100` stops in its post script, which needs 400 clocks. Its waveforms at slow_cold with 1 pF still gave a vg peak of 36.3 mV over the last 80 clocks (/work/runs/edge/modulator_sc100, read with virtual_ground_swing of benches/bitstream.py), against 124 mV for the single body in the CI run.
