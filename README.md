# SORBIT

SORBIT is a temperature-to-digital converter IP for the temperature-compensation loop of a MEMS resonator on SKY130. A Wheatstone bridge of two poly resistor types with opposite temperature coefficients is read in current by a second-order continuous-time delta-sigma modulator at 500 kHz. Its first integrator is chopped at the sampling frequency, so that its offset and 1/f noise leave the signal band. The bitstream average depends only on resistor ratios:

    mu = 1/2 + (Rdac/2) (1/Rn - 1/Rp)

The target is 5 mK rms in a 10 ms conversion from -40 to 85 C on a 1.62 to 1.98 V supply. A sinc2 decimator turns the bitstream into a code every 5 ms, each code spanning a 10 ms conversion.

```
            VDD
             |
  +----------+---------+  A  +--------------------+ y1  +-------+ y2
  | bridge             |---->| int1               |---->| int2  |-----+
  |  Rp generic_po     |  B  | input chopper,     |--+  | gm-C  |     |
  |  Rn, Rdac xhigh_po |---->| folded cascode,    |  |  +-------+     v
  |  DAC switches      |     | output choppers at |  +---------> comparator (y2 + 1.5 y1)
  |  enable header     |     | cascode drains,    |               StrongARM, SR latch
  +---------^----------+     | class-AB, C1 60 pF |                    |
            |                +--------------------+                    |
            +---- D, DB <---- drivers <---- retiming flip-flop (CLKR) <+----> BS
                                                                           |
  bias: constant-gm with start-up                      +-------------------v----+
  clkgen: EN synchroniser, clock gates,                | sinc2 decimator        |
          chopper phases, CLKR (RC delay)              | BS on CLK falling,     |---> CODE[22:0]
                                                       | 2 x 23-bit integrators,|---> READY
                                                       | differentiators /2500  |
                                                       +------------------------+
```

The converter is the bridge and the readout. Every analog block is a transistor-level xschem schematic, and the upper levels (int1, readout, sorbit) are SPICE. The int1 core (the amplifier with its choppers, without the 60 pF integrating capacitors) is drawn by a Magic script, and every bench simulates it extracted from that layout, with capacitance only. The other blocks are simulated from their schematics with estimated wire loads.

![int1 core layout](doc/int1_core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| CLK | input | 500 kHz, duty cycle 50 +- 0.3 % (a flip-flop divider meets it), edges under 5 ns |
| EN | input | high runs the converter, low removes every bias current and holds every analog clock in its off state |
| BS | output | bitstream, one bit for each CLK period, updated about 22 ns after CLK rises (17.6 to 30.5 ns over the corners); sample it on CLK falling |
| CODE[22:0] | output | sinc2 sum of the last 4999 bits, the bitstream average times 2500 squared; changes on CLK rising |
| READY | output | high for one CLK period when a new CODE is presented, first at clock 5064 after EN, then every 2500 clocks |

The chopper phases follow the halves of CLK, so a duty-cycle error d leaves about 2d times int1's raw offset as residual offset. Hold the duty cycle within the tolerance above. With EN low the integrating capacitors keep their charge, and the loop recovers within about 10 clocks of the next enable.

## Building and testing

The machine provides the tools, and `.ci/run` installs the few that it lacks:

| Tool | Used by |
|---|---|
| the SKY130 PDK (sky130A) under `PDK_ROOT` | every netlist, layout and simulation |
| xschem | the leaf cells' netlists |
| ngspice 45 | every transistor bench and the model's block simulations |
| Magic and netgen | the int1 core layout, its extraction and LVS |
| KLayout, and its Python module in `PYTHON_EXE` | DRC; `make layout-png` |
| Icarus Verilog (iverilog, vvp) | the decimator's testbenches |
| Yosys and OpenROAD, with OpenROAD-flow-scripts under `FLOW_HOME` | the decimator's flow on sky130hd |
| Python 3 with numpy, and pytest | the model, the measurement scripts, `make test` |
| matplotlib | `make plots` only |
| GNU make | every target |
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |

These are the commands, with the time each took on an 8-core machine:

    make                # netlists, the int1 core layout, the decimator's benches and flow, and the converter once at tt and 27 C (about 9 minutes)
    make test           # the unit tests of the model and the measurement scripts (under 1 minute)
    make check          # make test, then signoff run on every configuration in signoff/ (about 23 minutes, 125 to 148 CPU minutes)
    make decimator      # the decimator's Icarus benches and its OpenROAD flow on sky130hd (about 2 CPU minutes)

`make` prints the sinc2-weighted bitstream average over 400 clocks, the ideal average from the replica bridges, their difference (`error`), the retiming misses, the supply power and the CPU time of the run. It exits 0 whenever the run gave its figures, and judging the rows is the work of `make check`. CI runs `.ci/run`, which installs what it uses, calls `make check`, prints `signoff/pending`, and ends with the CPU and wall-clock minutes of every sign-off run, of all together, and of the five longest simulations.

### Words used here

A row is a line of the specification's limits, judged by `signoff` from a bench's figure at each corner. A project row is one that this design adds to the specification's own, such as the retiming rows or int1_chopped_gain. A stretch row is printed and gates nothing. A row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and `signoff run` then ends SIGNOFF OPEN in place of SIGNOFF FAIL. A pending reason that starts with `tool:` marks a figure that fails only because of the simulator, with the project's own figure standing in for it.

ngspice drops the temperature coefficient of the res_xhigh_po body, so the simulated Rn and Rdac do not move with temperature. The model therefore gives every temperature figure twice: as simulated, and on the card, which means with the kit model card's coefficient (-2.47e-3/K at 2 kohm/sq) restored. A die follows the card reading.

## Results

Every figure in this section comes from one run of `.ci/run` on a fresh clone of commit 6ba53e3 with an empty HOME (`signoff run` on signoff/sorbit.toml and signoff/int1_core.toml, read from their run folders), unless a line names another run. Transistor figures are ngspice runs with the int1 core extracted from its layout (capacitance only) and every other block from its schematic. Model figures come from the Python model (model/), which takes its parameters from block simulations at the same corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low). The converter runs use the options of benches/converter_options.inc, which `make convergence` checked on this circuit (doc/convergence.md). Every converter run had zero retiming misses and zero D glitches.

### Margins

The margin of a row is its distance to the limit as a fraction of the limit, from its worst figure over the corners. Twice the margin means a figure at half the limit, or for the phase margins at least 60 deg. The table is doc/margins.md, which `make margins` generates from the run's reports.

| Row | Limit | Worst figure | Margin | Corner | Source | Run |
| --- | --- | --- | --- | --- | --- | --- |
| resolution | at most 5 mK rms | 1.764 mK rms | 65 % | slow_cold | model, model bench | CI run of commit 6ba53e3 |
| readout_error | at most 20 mK | 5.398 mK | 73 % | slow_cold | model, model bench | CI run of commit 6ba53e3 |
| offset | at most 50 uV | 17.63 uV | 65 % | tt sample 16 | schematic, offset bench | CI run of commit 6ba53e3 |
| phase_margin_dm | at least 55 deg | 68.17 deg | 24 % | slow_cold | extracted layout, int1_loop bench | CI run of commit 6ba53e3 |
| phase_margin_cm | at least 55 deg | 78.9 deg | 43 % | slow_cold | extracted layout, int1_loop bench | CI run of commit 6ba53e3 |
| agreement | at most 0.01 | 2.5e-05 | 100 % | tt | transistors, modulator bench | CI run of commit 6ba53e3 |
| power | at most 250 uW | 152.7 uW | 39 % | fast_hot temp=27 vdd=1.8 | transistors, power bench | CI run of commit 6ba53e3 |
| range_low | at least 0.15 | 0.3381 | 125 % | tt | model, model bench | CI run of commit 6ba53e3 |
| range_high | at most 0.85 | 0.6536 | 23 % | slow_cold | model, model bench | CI run of commit 6ba53e3 |
| function | at most 0.01 | 3.108e-05 | 100 % | fast_hot | transistors, modulator bench | CI run of commit 6ba53e3 |
| function_typical | at most 0.01 | 3.26e-05 | 100 % | tt temp=-40 | transistors, modulator bench | CI run of commit 6ba53e3 |
| function_corners | at most 0.01 | 0.000194 | 98 % | fast_hot mu=0.85 | transistors, ends bench | CI run of commit 6ba53e3 |
| int2_phase_margin_cm | at least 45 deg | 79.85 deg | 77 % | fast_hot | schematic, int2_loop bench | CI run of commit 6ba53e3 |
| startup | at most 50 us | 8.158 us | 84 % | slow_cold | transistors, startup bench | CI run of commit 6ba53e3 |
| decimator_bench | at most 0 | 0 | 0 (limit 0) | tt | logic, decimator bench | CI run of commit 6ba53e3 |
| decimator_reset | at most 0 | 0 | 0 (limit 0) | tt | logic, decimator bench | CI run of commit 6ba53e3 |
| decimator_violations | at most 0 | 0 | 0 (limit 0) | tt | logic, decimator_flow bench | CI run of commit 6ba53e3 |
| decimator_setup_slack | at least 0 ns | 896.4 ns | 896.4 ns (limit 0) | tt | logic, decimator_flow bench | CI run of commit 6ba53e3 |
| decimator_hold_slack | at least 0 ns | 0.0937 ns | 0.0937 ns (limit 0) | tt | logic, decimator_flow bench | CI run of commit 6ba53e3 |
| int1_core: phase_margin_dm | at least 55 deg | 68.17 deg | 24 % | slow_cold | extracted layout, int1_loop bench | CI run of commit 6ba53e3 |

The model reads resolution and readout error twice, as ngspice simulates the xhigh_po body (without its temperature coefficient) and with the kit card's coefficient restored. The row takes the worse. A die follows the card reading.

| Row | Limit | Simulated | Margin | Corner | Card | Margin | Corner |
| --- | --- | --- | --- | --- | --- | --- | --- |
| resolution | at most 5 mK rms | 1.764 mK rms | 65 % | slow_cold | 0.3439 mK rms | 93 % | slow_cold |
| readout_error | at most 20 mK | 5.398 mK | 73 % | slow_cold | 1.827 mK | 91 % | fast_hot |

### Rows by corner

| Row | Source | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| resolution, simulated / card | model | at most 5 mK (stretch 1 mK) | 1.04 / 0.26 | 1.76 / 0.34 | 0.70 / 0.22 |
| readout_error, simulated / card | model | at most 20 mK | 3.12 / 0.41 | 5.40 / 1.20 | 3.48 / 1.83 |
| range_low to range_high, card | model | 0.15 to 0.85 | 0.338 to 0.633 | 0.354 to 0.654 | 0.349 to 0.629 |
| supply_sensitivity (stretch), simulated / card | model | at most 50 mK/V | 464 / 123 | 475 / 121 | 464 / 129 |
| edge_charge: largest DAC edge charge a pair (project row) | model | at most 0.3 fC | 0.88 | 1.46 | 1.05 |
| function: sinc2 average against the ideal | transistors | at most 0.01 | 2.2e-05 | 9.1e-06 | 3.1e-05 |
| function_typical: tt at -40 and 85 C | transistors | at most 0.01 | 3.3e-05, 6.2e-06 | | |
| function_corners: readout at mu = 0.15 and 0.85 | transistors | at most 0.01 | 2.7e-05, 1.8e-04 | 3.9e-05, 7.3e-05 | 8.5e-05, 1.9e-04 |
| agreement: transistor average against the model's | transistors, model | at most 0.01 | 2.5e-05 | 2.5e-05 | 0 |
| offset: worst of 30 mismatch samples | extracted core | at most 50 uV | 17.6 | 30.6 | 24.2 |
| offset_duty at 49.7 and 50.3 % duty | extracted core | at most 50 uV | 26.3 | 45.2 | 28.2 |
| phase_margin_dm / phase_margin_cm | extracted | at least 55 deg | 79.6 / 81.8 | 68.2 / 78.9 | 75.2 / 80.1 |
| int1_chopped_gain (project row) | extracted | at least 80 dB | 97.8 | 98.1 | 95.7 |
| int1_headroom: smallest Vds - Vdsat (project row) | extracted | at least 60 mV | 101.6 | 82.4 | 89.4 |
| int2_phase_margin_cm | schematic | at least 45 deg | 81.9 | 83.7 | 79.9 |
| startup | transistors | at most 50 us | 4.43 | 8.16 | 4.34 |
| power at 1.8 V and 27 C, by process | transistors | at most 250 uW | 129.2 | 111.7 | 152.7 |
| enable_off_current (project row) | transistors | at most 1 uA | 0.254 | 0.144 | 0.567 |
| comparator_timing (project row) | schematic | at most 25 ps | | 0.63 | |
| retiming rows (project rows) | transistors | 0 of 400 clocks | 0 | 0 | 0 |
| decimator_bench, decimator_reset | RTL, Icarus | 0 | 0, 0 | | |
| decimator_violations, setup and hold slack, 5 % derate | OpenROAD | 0, at least 0 ns | 0, 896.4 ns, 0.094 ns | | |

The offset rows at tt are the locked rows offset and offset_duty. The sign-off draws a locked row's mismatch samples at the typical corner only, so the project rows offset_corners and offset_duty_corners draw the same 30 samples at slow_cold and fast_hot.

`signoff run signoff/sorbit.toml` ended SIGNOFF OPEN: 29 of its 30 rows met, and the project row edge_charge open (in `signoff/pending`). The stretch rows are printed: resolution_stretch is met on the card at every corner (0.26, 0.34 and 0.22 mK) but not as simulated at slow_cold, and supply_sensitivity is missed. The drawn core (signoff/int1_core.toml) ended SIGNOFF PASS: DRC is clean in KLayout and Magic, LVS matches the schematic, and the cell is 544.9 by 113.1 um (61,187 um2 by the sign-off's count). All four planted faults were caught: an output chopper gate on the wrong phase (LVS of the core), D driven from the latch (comparator_timing), both Rn drawn 1 um wide (range_low) and a decimation window one clock short (decimator_bench). The offset figures of the margins table come from the extracted core, although the locked row's text says schematic.

The modulator and ends benches also print the virtual-ground swing: vg_settled_mv is the largest A - B a quarter period after CLK falls, and vg_peak_mv includes the transient after each DAC edge. With each DAC resistor split around 2 pF of MIM the peaks fell from 97 to 143 mV to 25 to 41 mV. The settled value reads 3.0 to 3.5 mV in the modulator runs and 4.3 to 6.2 mV at the range ends, above int1's 2 mV design value, because the shaped edges have not decayed fully a quarter period later (pending int1_virtual_ground_ends). The modulator prints its supply power at each corner's own supply and temperature: 128.7 uW at tt, 80.2 uW at slow_cold and 194.9 uW at fast_hot, and 113.7 and 141.2 uW at tt at -40 and 85 C. BS follows CLK by 17.6 ns at fast_hot to 30.5 ns at slow_cold.

Twice the margin was met by readout_error (card and simulated), resolution on the card (the stretch row's 1 mK too), both phase margins (at least 60 deg) and offset at tt and fast_hot. It was not met by offset at slow_cold (30.6 uV against 25), offset_duty (26.3 to 45.2 uV against 25) and the edge charge (0.88 to 1.46 fC against 0.3), which stand in `signoff/pending` with their attempts, and the simulated resolution at slow_cold (1.76 mK) misses the stretch row.

The datasheet is doc/datasheet.md.

## Recorded runs outside CI

These runs are make targets whose records are committed:

| Target | What it runs | Record |
|---|---|---|
| `make convergence` | the modulator bench at tt, -40 C and at fast_hot, then the same decks with chgtol and trtol halved | doc/convergence.md, generated on the circuit of commit 6ba53e3; both points converged (D edges within 6 ps, the first 242 and 334 bits and the averages equal) |
| `make linearity` | the readout from the bench bridge at the card ratios of -40, 20 and 85 C for 1000 clocks each, against the model | doc/linearity.md, generated; run once at tt on the circuit of commit 2340d23, with the kit-cell clock generator and flip-flop, and not run again since (three 1025-clock runs of 4,324 to 4,715 CPU seconds, no retiming miss), tabulated again with `--reuse` once the table gained its retiming check |
| `make crossings` | each block's shortest bench, the headroom bench among them, at ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with res and cap low; ff with res and cap high | doc/crossings.md, generated on the circuit of commit 6ba53e3: every row met, int1's chopped gain 93.6 to 99.3 dB and its smallest saturation margin 83.9 mV |
| `make layout-png` | the picture of the int1 core layout | doc/int1_core_layout.png |
| `make margins RUN="CI run of commit ..."` | the margins table of every binding row from the reports of a sign-off run (build/signoff/sorbit/report.json and build/signoff/int1_core/report.json unless `REPORT=` names others), with the model's card and simulated readings side by side | doc/margins.md, generated by doc/margins.py from the CI run of commit 6ba53e3 |
| `make plots SPEC=folder` | the datasheet's curves from the model and int1_loop runs of a sign-off run | doc/plots/*.png, generated by doc/plots.py from the CI run of commit 6ba53e3 |

The CPU table of a converter run (by event and by block) is in doc/notes/converter_cpu_time.md, and the choice of the converter options in doc/notes/converter_options.md.

## CPU time

The last CI run, on a fresh clone of commit 908f047 (the circuits of 6ba53e3, with the bridge's start values in one include), gave every figure of this README unchanged, ended SIGNOFF OPEN with only edge_charge open, and ran alone: `.ci/run` took 23.2 minutes on 8 cores and its sign-off runs 131.7 CPU minutes together (131.4 for signoff/sorbit.toml, 0.3 for signoff/int1_core.toml), against the budget of 60 minutes and 300 CPU minutes. In the CI run of commit 6ba53e3, `.ci/run` took 30.8 minutes and 147.9 CPU minutes. Two convergence points and the crossing corners ran on the same machine during that run, so its wall clock reads high: the CI run of commit d947293, the same circuits and decks but for the modulator deck's start values, ran alone in 22.7 minutes and 124.5 CPU minutes, with its modulator run at slow_cold stopped early at its false operating point check. `signoff run signoff/sorbit.toml` simulates the converter eleven times, each in 7.6 to 9.8 CPU minutes of ngspice's own process, which every deck reports from /proc. The offset bench now draws 30 samples at every corner, 270 runs of about 14 CPU seconds each, and the model bench takes about 215 CPU seconds a corner; the planted Rn fault runs the model again at every corner. `make` on a fresh clone of commit 9c44673 (the circuits and decks of 6ba53e3) with an empty HOME exited 0 after 8.4 minutes, and its modulator run at tt and 27 C took 419.7 CPU seconds (average 0.50575, ideal 0.50577, error 2.2e-05, no retiming miss, 128.7 uW). Note that ngspice's own "Total analysis time" is elapsed time, not CPU time.

The int1 core's CMFB sense resistors are each drawn as one xhigh_po serpentine: as 60 kit segments they were 120 behavioural devices in the extraction and made every converter run about 2.5 times slower (doc/notes/int1_headroom_redesign.md). doc/notes/converter_cpu_time.md lists the earlier attempts on the converter's CPU time, doc/notes/converter_options.md the choice of the options, and doc/notes/model_blocks_decks.md the model bench's decks.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE upper levels (int1, readout, sorbit) |
| layout | the Magic script that draws the int1 core, and its picture generator |
| benches | ngspice decks, the bitstream, offset and convergence measurements, the crossings run |
| signoff | the sign-off configurations, the copied limits files and the pending list |
| model | the Python model: block simulations, bridge, loop, sinc2 and figures |
| rtl, flow | the sinc2 decimator and its OpenROAD flow configuration |
| tests | unit tests of the measurement code and the model, their cases, and the planted faults |
| doc | design review table, generated tables, design notes and the layout picture |
