# SORBIT datasheet

SORBIT is a resistor-bridge temperature-to-digital converter for SKY130. A Wheatstone bridge of res_generic_po (Rp, positive temperature coefficient) and res_xhigh_po (Rn and the DAC resistors Rdac, negative coefficient) is read in current by a second-order continuous-time delta-sigma modulator clocked at 500 kHz. The first integrator is chopped at the sampling frequency, so its offset and 1/f noise leave the signal band. A sinc2 decimator gives a 23-bit code every 5 ms, each code spanning a 10 ms conversion. The bitstream average depends only on resistor ratios:

    mu = 1/2 + (Rdac/2) (1/Rn - 1/Rp)

With the kit's card coefficients mu rises from about 0.34 at -40 C to 0.63 at 85 C at the typical corner. The IP has no trim. You convert CODE to temperature with the fixed polynomial below, and a first-order (gain and offset) calibration of your system removes the process spread of the resistor ratio.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| CLK | input | 500 kHz, duty cycle 50 +- 0.3 %, edges under 5 ns |
| EN | input | asynchronous; high runs the converter, low removes every bias current, holds every analog clock off and clears the decimator |
| BS | output | bitstream, one bit a CLK period, launched about 22 ns after CLK rises (17.6 to 30.5 ns over the corners) |
| CODE[22:0] | output | sinc2 sum of the last 4999 bits, the bitstream average times 2500 squared; changes on CLK rising |
| READY | output | high for one CLK period when a new CODE is presented |

Sample BS, CODE and READY on CLK falling. EN must be low at power-up, because the decimator's registers have no reset of their own.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| CLK frequency | 500 kHz |
| CLK duty cycle | 50 +- 0.3 % (a flip-flop divider meets it) |
| Process | SKY130 tt, ss and ff with the kit's resistor and capacitor corners |

## Using SORBIT

Raise EN at any CLK phase. Clock 1 is the first CLK rising edge after EN rises. EN is synchronised by two flip-flops, the bias settles within 10 us, and the decimator holds its filter clear until clock 64, so the start-up bits never reach a code. The first READY comes with clock 5064 and its CODE holds bits 64 to 5063. Later codes follow every 2500 clocks (5 ms), each over the 4999 bits before it. Divide CODE by 6,250,000 to get mu.

Drop EN to power the converter down. The integrating capacitors keep their charge, and the loop recovers within about 10 clocks of the next enable. The first READY after it again comes with clock 5064.

Convert mu to temperature with the polynomial of doc/linearization.md, fitted at the typical corner on the card coefficients:

    T (C) = (343.207) mu^4 + (-391.811) mu^3 + (332.257) mu^2 + (215.357) mu + (-140.151)

It removes the bridge's own curvature (3.8 K after a first-order fit) to 4 mK at tt. At slow_cold and fast_hot the resistor types shift against each other, and the xhigh_po coefficient changes with its sheet resistance, so after a first-order calibration of mu the polynomial leaves 69 and 82 mK. Those residuals belong to the bridge alone and add to the readout error below.

## Performance

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 89b7f13 (`signoff run signoff/sorbit.toml` and `signoff/int1_core.toml`). Worst is the worst value over the corners, and the margin is taken against the limit from it. For the two model rows that are still open the card reading stands in, and the simulated reading is given beside it.

| Row | Limit | Worst (corner) | Margin | Source |
|---|---|---|---|---|
| resolution, 10 ms, card | at most 5 mK rms | 0.96 (slow_cold) | 4.04 mK | model |
| resolution, 10 ms, simulated | at most 5 mK rms | 5.09 (slow_cold) | -0.09 mK, open | model |
| readout_error, card | at most 20 mK | 7.3 (fast_hot) | 12.7 mK | model |
| readout_error, simulated | at most 20 mK | 26.1 (fast_hot) | -6.1 mK, open | model |
| range_low | at least 0.15 | 0.338 (tt) | 0.188 | model, card |
| range_high | at most 0.85 | 0.654 (slow_cold) | 0.196 | model, card |
| resolution_stretch | at most 1 mK rms | 5.09 (slow_cold) | missed (stretch) | model, simulated |
| supply_sensitivity | at most 50 mK/V | 473 (slow_cold) | missed (stretch) | model, simulated |
| agreement | at most 0.01 | 7.5e-05 (tt) | 0.0099 | transistors against model |
| function | at most 0.01 | 8.4e-05 (fast_hot) | 0.0099 | transistors, extracted int1 core |
| function_typical | at most 0.01 | 4.0e-05 (tt, -40 C) | 0.0100 | transistors, extracted int1 core |
| function_corners | at most 0.01 | 1.4e-04 (fast_hot, mu = 0.85) | 0.0099 | transistors, extracted int1 core |
| offset, judged at tt | at most 50 uV | 15.7 (worst of 30 samples) | 34.3 uV | schematic, extracted int1 core |
| offset_duty (project row) | at most 50 uV | 36.9 (duty 50.3 %) | 13.1 uV | schematic, extracted int1 core |
| phase_margin_dm | at least 55 deg | 70.5 (slow_cold) | 15.5 deg | extracted |
| phase_margin_cm | at least 55 deg | 58.3 (fast_hot) | 3.3 deg | extracted |
| int2_phase_margin_cm | at least 45 deg | 79.8 (fast_hot) | 34.8 deg | schematic |
| startup | at most 50 us | 8.16 (slow_cold) | 41.8 us | transistors |
| power, 1.8 V and 27 C | at most 250 uW | 145.9 (ff process) | 104.1 uW | transistors |
| enable_off_current (project row) | at most 1 uA | 0.512 (fast_hot) | 0.488 uA | transistors |
| int1_chopped_gain (project row) | at least 70 dB | 70.1 (fast_hot) | 0.1 dB | extracted |
| comparator_timing (project row) | at most 25 ps | 0.58 (slow_cold) | 24.4 ps | schematic |
| retiming, retiming_temperatures, retiming_ends (project rows) | 0 clocks | 0 | met | transistors |
| decimator_bench, decimator_reset | 0 | 0, 0 | met | RTL in Icarus |
| decimator_violations | 0 | 0 | met | routed, sky130hd |
| decimator_setup_slack | at least 0 ns | 896.4 | 896.4 ns | routed, slow and fast corners, 5 % derate |
| decimator_hold_slack | at least 0 ns | 0.094 | 0.094 ns | routed, slow and fast corners, 5 % derate |

The sign-off judges the offset row, whose mismatch samples it draws at the typical corner, at tt alone. Run with the same seeds at the other corners on the same circuits, the offset bench reads 91.8 uV at fast_hot, and at slow_cold two of 30 samples stop at its bias check (see Known limits). The supply power of the converting modulator at each corner's own supply and temperature is 122.9 uW at tt, 77.2 uW at slow_cold and 186.1 uW at fast_hot. The BS edge comes 17.6 ns after CLK rises at fast_hot and 30.5 ns at slow_cold, and the decimator's constraints hold those delays.

Figures come from three sources. Schematic and extracted figures are ngspice runs of the transistor circuit, with the int1 core extracted from its layout (capacitance only) and every other block from its schematic. Model figures come from the Python model (model/), which takes its parameters from block simulations at the same corner. ngspice drops the temperature coefficient of the xhigh_po body, so every temperature figure of the model is given twice, as simulated and with the card coefficient restored, and the row takes the worse. The card reading is the one a die follows. The resolution is an estimate: ngspice has no periodic noise analysis, so the model adds white noise from `.noise` runs of the blocks with the chopper held, with 4kT/R added for every resistor body that `.noise` leaves silent.

## Curves

The curves are made by doc/plots.py (`make plots SPEC=...`) from the model bench and int1_loop runs of the CI run of commit 89b7f13, named on each plot.

![bitstream average against temperature](plots/average_vs_temperature.png)

The bitstream average of the model at each corner, with the simulated and card readings of the xhigh_po coefficient.

![readout error after a first-order fit](plots/readout_error.png)

The readout error after a first-order fit, worst offset sample at each temperature. The simulated reading reads about four times larger in mK than the card reading, because its sensitivity is a quarter of the card's.

![resolution against conversion time](plots/resolution_vs_conversion_time.png)

The resolution of sinc2 conversions of 1, 2.5, 5 and 10 ms, worst temperature. Beyond 5 ms it improves little, because the spread near mu = 1/2 comes from the DAC edge charge, not from noise.

![int1 loop gain](plots/int1_loop_gain.png)

The differential loop gain and phase of int1 with its integrating capacitors and load, on the extracted core.

![int1 core layout](int1_core_layout.png)

The int1 core as drawn by layout/int1_core.tcl: the lvt input pair in a common centroid with dummies, the choppers and cascodes mirrored about it, and guard rings.

## Known limits

These stand open in `signoff/pending`, each with its reason and best figure.

- The model's resolution at slow_cold reads 5.09 mK as simulated against 0.96 mK on the card, and its readout error at fast_hot 26.1 mK as simulated against 7.3 mK on the card. The card readings stand in. Near mu = 1/2 (at -12.9 C at slow_cold) the DAC edge charge, about 1 fC a rising and falling edge at -40 C, makes the number of edges in a conversion window, and so the code, spread more than noise does (doc/notes/model_edge_charge_tones.md).
- The offset is judged by the sign-off at tt only. At fast_hot the offset bench reads 91.8 uV worst of 30 samples, and at slow_cold two samples stop at the bench's bias check, one of them in a second DC state of int1 with its outputs near VSS. Both come from int1: its PMOS cascodes are in triode at the fast, hot corner, so the unchopped output stage's mismatch reaches the input.
- The supply sensitivity (a stretch row) reads 463 to 473 mK/V as simulated and 120 to 129 mK/V on the card, against 50 mK/V. The kit's xhigh_po body has a substrate voltage coefficient, so Rn and Rdac, whose substrate is VSS and whose inner end sits at VDD/2, move with the supply while Rp does not (doc/notes/model_supply_sensitivity.md).
- int1's chopped gain is 70.1 dB at fast_hot, just above its 70 dB row, and 68.6 dB at ff, 85 C and 1.62 V, a crossing outside the corners.
- int1 holds its settled virtual grounds within 2 mV near mu = 1/2 at tt and slow_cold, but reads up to 4 mV at the ends of the range at fast_hot.
- Over 1000-clock runs from the bench bridge at the card ratios of -40, 20 and 85 C (doc/linearity.md, `make linearity` at tt on the circuit of commit 2340d23, with the kit-cell clock generator and flip-flop, schematic with the extracted core), the transistor readout errs by -2.3e-6, -1.1e-6 and 1.97e-5 in mu and the model by -5.9e-6, 6.4e-6 and -1.16e-5. The two curvatures differ by 2.4e-5, about 10 mK at the card's sensitivity, and the cause has not been found.
