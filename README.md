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
    make check          # make test, then signoff run on every configuration in signoff/ (about 20 minutes, 103 CPU minutes)
    make decimator      # the decimator's Icarus benches and its OpenROAD flow on sky130hd (about 2 CPU minutes)

`make` prints the sinc2-weighted bitstream average over 400 clocks, the ideal average from the replica bridges, their difference (`error`), the retiming misses, the supply power and the CPU time of the run. It exits 0 whenever the run gave its figures, and judging the rows is the work of `make check`. CI runs `.ci/run`, which installs what it uses, calls `make check`, prints `signoff/pending`, and ends with the CPU and wall-clock minutes of every sign-off run, of all together, and of the five longest simulations.

### Words used here

A row is a line of the specification's limits, judged by `signoff` from a bench's figure at each corner. A project row is one that this design adds to the specification's own, such as the retiming rows or int1_chopped_gain. A stretch row is printed and gates nothing. A row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and `signoff run` then ends SIGNOFF OPEN in place of SIGNOFF FAIL. A pending reason that starts with `tool:` marks a figure that fails only because of the simulator, with the project's own figure standing in for it.

ngspice drops the temperature coefficient of the res_xhigh_po body, so the simulated Rn and Rdac do not move with temperature. The model therefore gives every temperature figure twice: as simulated, and on the card, which means with the kit model card's coefficient (-2.47e-3/K at 2 kohm/sq) restored. A die follows the card reading.

## Results

Every figure in this section comes from one run of `.ci/run` on a fresh clone of commit 89b7f13 with an empty HOME (`signoff run` on signoff/sorbit.toml and signoff/int1_core.toml, read from their run folders), unless a line names another run. Transistor figures are ngspice runs with the int1 core extracted from its layout (capacitance only) and every other block from its schematic, which the table marks schematic or extracted by the block that a row judges. Model figures come from the Python model (model/), which takes its parameters from block simulations at the same corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low). The converter runs use the options of benches/converter_options.inc, which `make convergence` proved on this circuit at tt, -40 C and at fast_hot (doc/convergence.md). Every converter run had zero retiming misses and zero D glitches.

| Row | Source | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| resolution: rms of 10 ms conversions, simulated / card | model | at most 5 mK | 1.55 / 0.39 | 5.09 / 0.96 | 1.15 / 0.43 | open (tool:, card stands in) |
| readout_error: after a first-order fit, simulated / card | model | at most 20 mK | 3.3 / 2.6 | 6.1 / 1.5 | 26.1 / 7.3 | open (tool:, card stands in) |
| range_low, range_high: bitstream average on the card | model | 0.15 to 0.85 | 0.338 to 0.633 | 0.354 to 0.654 | 0.349 to 0.629 | met |
| resolution_stretch (stretch) | model | at most 1 mK | 1.55 | 5.09 | 1.15 | missed |
| supply_sensitivity (stretch), simulated | model | at most 50 mK/V | 463 | 473 | 465 | missed |
| agreement: transistor sinc2 average against the model's | transistors, model | at most 0.01 | 7.5e-05 | 5.0e-05 | 7.5e-05 | met |
| function: sinc2 average against the ideal, whole converter | transistors | at most 0.01 | 2.9e-05 | 6.5e-05 | 8.4e-05 | met |
| function_typical: the same at tt, -40 and 85 C | transistors | at most 0.01 | 4.0e-05, 1.7e-05 |  |  | met |
| function_corners: readout at mu = 0.15 and 0.85, card currents | transistors | at most 0.01 | 8.1e-05, 1.1e-05 | 7.8e-05, 6.2e-05 | 1.5e-06, 1.4e-04 | met |
| retiming, retiming_temperatures, retiming_ends (project rows) | transistors | 0 of 400 | 0 | 0 | 0 | met |
| offset: residual offset of int1 from the bridge impedance, worst of 30 mismatch samples | schematic, extracted core | at most 50 uV | 15.7 uV | 14.0 uV, 2 samples stop | 91.8 uV | met as judged at tt; the other corners stand in `signoff/pending` |
| offset_duty: the same at 49.7 and 50.3 % CLK duty (project row) | schematic, extracted core | at most 50 uV | 32.2, 36.9 uV |  |  | met |
| phase_margin_dm: int1 differential loop | extracted | at least 55 deg | 81.2 | 70.5 | 78.1 | met |
| phase_margin_cm: int1 common-mode loop | extracted | at least 55 deg | 64.6 | 69.3 | 58.3 | met |
| int2_phase_margin_cm: int2 common-mode loop | schematic | at least 45 deg | 81.9 | 83.7 | 79.8 | met |
| startup: EN rising to every bias current within 1 % | transistors | at most 50 us | 4.42 | 8.16 | 4.34 | met |
| power: supply power at 1.8 V and 27 C, by process | transistors | at most 250 uW | 122.9 (tt) | 106.6 (ss) | 145.9 (ff) | met |
| enable_off_current: supply current with EN low (project row) | transistors | at most 1 uA | 0.203 | 0.113 | 0.512 | met |
| comparator_timing: spread of the D crossing over 1 to 300 mV (project row) | schematic | at most 25 ps |  | 0.58 |  | met |
| int1_chopped_gain: int1 gain with its choppers running (project row) | extracted | at least 70 dB | 82.2 | 89.8 | 70.1 | met |
| decimator_bench, decimator_reset: failures and unknown outputs | RTL, Icarus | 0 | 0, 0 |  |  | met |
| decimator_violations, setup and hold slack: routed on sky130hd, slow and fast corners, 5 % derate | OpenROAD | 0, at least 0 ns | 0, 896.4 ns, 0.094 ns |  |  | met |

`signoff run signoff/sorbit.toml` ended SIGNOFF OPEN: 24 of its 26 rows met, and the two model rows resolution and readout_error open, each only in its simulated reading. The stretch rows are printed and missed. The drawn core (signoff/int1_core.toml) ended SIGNOFF PASS: DRC is clean in KLayout and Magic, LVS matches the schematic, and the cell is 342.7 by 102.7 um (35,248 um2). All four planted faults were caught: an output chopper gate on the wrong phase (LVS of the core), D driven from the latch (comparator_timing, 350.0 ps), both Rn drawn 1 um wide (range_low, 0.126 to 0.142) and a decimation window one clock short (decimator_bench, 302 failures).

The row offset is locked at every corner, but the sign-off draws a row's mismatch samples at the typical corner unless the row names its corners, so it judges this one at tt alone. The offset bench with the same 30 seeds at the other corners (`signoff sim signoff/sorbit.toml offset --corner slow_cold,fast_hot` on the same circuits) reads 91.8 uV at fast_hot, and at slow_cold two samples stop at the bench's own bias check. Both stand in `signoff/pending` as offset_every_corner, with their cause in int1.

The simulated reading of the model has a quarter of the card's sensitivity, so the same error in mu reads four times larger in mK, and the row takes the worse reading. The resolution at slow_cold is set at -12.9 C, where mu crosses 1/2 and the DAC edge charge makes the number of edges in a window swing (doc/notes/model_edge_charge_tones.md), and the readout error at fast_hot by int1's gain, one offset sample and the edge charge at 85 C. The supply sensitivity comes from the voltage coefficient of the xhigh_po bodies (doc/notes/model_supply_sensitivity.md). The resolution is an estimate from `.noise` runs with the chopper held, because ngspice has no periodic noise analysis.

The ends bench scales every xhigh_po length of its bridge by the card's temperature factor at the run temperature, so the readout there carries the card's DAC and bridge currents. The modulator bench reads the converter's own bridge as ngspice simulates it, which keeps mu between 0.46 and 0.54. Its post script also runs the loop model for the same 400 clocks from the replica currents of its deck and prints model_average and agreement. Both benches print the earliest and latest BS edge after CLK rises (17.6 ns at fast_hot to 30.5 ns at slow_cold), which the decimator's timing constraints hold, and the modulator prints its supply power at the corner's own supply and temperature: 122.9 uW at tt, 77.2 uW at slow_cold, 186.1 uW at fast_hot, and 108.9 and 134.7 uW at tt at -40 and 85 C.

The modulator and ends benches also print the virtual-ground swing: vg_settled_mv is the largest A - B a quarter period after CLK falls, and vg_peak_mv includes the transient after each DAC edge.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| modulator, mu near 0.5 | 1.9 mV (121 mV peak) at -40 C, 1.7 mV (121 mV peak) at 27 C, 1.9 mV (123 mV peak) at 85 C | 1.8 mV (124 mV peak) | 2.5 mV (135 mV peak) |
| ends, mu = 0.15 | 2.8 mV (111 mV peak) | 2.4 mV (99 mV peak) | 4.1 mV (142 mV peak) |
| ends, mu = 0.85 | 2.9 mV (110 mV peak) | 2.4 mV (97 mV peak) | 4.1 mV (143 mV peak) |

int1 was designed to hold the settled virtual grounds within 2 mV. It does near mu = 0.5 at tt and slow_cold, but not at fast_hot or at the ends of the range with the card's currents, which stands in `signoff/pending` as int1_virtual_ground_ends.

The datasheet is doc/datasheet.md.

## Recorded runs outside CI

These runs are make targets whose records are committed:

| Target | What it runs | Record |
|---|---|---|
| `make convergence` | the modulator bench at tt, -40 C and at fast_hot, then the same decks with chgtol and trtol halved | doc/convergence.md, generated; both points converged on the final circuit (D edges within 6 ps, averages equal) |
| `make linearity` | the readout from the bench bridge at the card ratios of -40, 20 and 85 C for 1000 clocks each, against the model | doc/linearity.md, generated; run once at tt on the circuit of commit 2340d23, with the kit-cell clock generator and flip-flop, and not run again since (three 1025-clock runs of 4,324 to 4,715 CPU seconds, no retiming miss), tabulated again with `--reuse` once the table gained its retiming check |
| `make crossings` | each block's shortest bench at ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with res and cap low; ff with res and cap high | doc/crossings.md, generated on the circuit of commit 97027e9, with the kit-cell clock generator and flip-flop, and not run again since |
| `make layout-png` | the picture of the int1 core layout | doc/int1_core_layout.png |
| `make margins RUN="CI run of commit ..."` | the margins table of every binding row from the reports of a sign-off run (build/signoff/sorbit/report.json and build/signoff/int1_core/report.json unless `REPORT=` names others), with the model's card and simulated readings side by side | doc/margins.md, generated by doc/margins.py |
| `make plots SPEC=folder` | the datasheet's curves from the model and int1_loop runs of a sign-off run | doc/plots/*.png, generated by doc/plots.py from the CI run of commit 89b7f13 |

The CPU table of a converter run (by event and by block) is in doc/notes/converter_cpu_time.md, and the choice of the converter options in doc/notes/converter_options.md.

## CPU time

In the CI run above, `.ci/run` took 19.5 minutes on 8 cores and its sign-off runs 102.6 CPU minutes together (102.4 for signoff/sorbit.toml, 0.2 for signoff/int1_core.toml), against the budget of 60 minutes and 300 CPU minutes. `signoff run signoff/sorbit.toml` simulates the converter eleven times. Each of those runs took 5.9 to 7.6 CPU minutes of ngspice's own process, which every deck reports from /proc, and the modulator at tt and 27 C 7.1 CPU minutes. `make` on a fresh clone of commit 40e0e1e (the same circuits and decks) with an empty HOME ran the same modulator run in 6.8 CPU minutes (405.5 s, printed by `make`) and took 8.7 minutes in all. The model bench took 136 to 146 CPU seconds a corner, and the planted Rn fault runs it again at every corner. Note that ngspice's own "Total analysis time" is elapsed time, not CPU time, so the figures of earlier runs that quoted it as CPU time read high on a busy machine.

The cut came from the circuit: a clock generator and a retiming flip-flop of the project's own transistors, with which the converter decks resolve every decision at trtol 1 in place of 0.5, and a model edge deck that starts settled. doc/notes/converter_cpu_time.md lists every attempt with its run, doc/notes/converter_options.md the choice of the options, and doc/notes/model_blocks_decks.md the model bench's decks.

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
