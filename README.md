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
| BS | output | bitstream, one bit for each CLK period, updated about 20 ns after CLK rises; sample it on CLK falling |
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

    make                # netlists, the int1 core layout, the decimator's benches and flow, and the converter once at tt and 27 C
    make test           # the unit tests of the model and the measurement scripts (about 1 minute)
    make check          # make test, then signoff run on every configuration in signoff/
    make decimator      # the decimator's Icarus benches and its OpenROAD flow on sky130hd (about 4 CPU minutes)

`make` prints the sinc2-weighted bitstream average over 400 clocks, the ideal average from the replica bridges, their difference (`error`), the retiming misses, the supply power and the CPU time of the run. It exits 0 whenever the run gave its figures, and judging the rows is the work of `make check`. CI runs `.ci/run`, which installs what it uses, calls `make check`, prints `signoff/pending`, and ends with the CPU and wall-clock minutes of every sign-off run, of all together, and of the five longest simulations.

### Words used here

A row is a line of the specification's limits, judged by `signoff` from a bench's figure at each corner. A project row is one that this design adds to the specification's own, such as the retiming rows or int1_chopped_gain. A stretch row is printed and gates nothing. A row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and `signoff run` then ends SIGNOFF OPEN in place of SIGNOFF FAIL. A pending reason that starts with `tool:` marks a figure that fails only because of the simulator, with the project's own figure standing in for it.

ngspice drops the temperature coefficient of the res_xhigh_po body, so the simulated Rn and Rdac do not move with temperature. The model therefore gives every temperature figure twice: as simulated, and on the card, which means with the kit model card's coefficient (-2.47e-3/K at 2 kohm/sq) restored. A die follows the card reading.

## Results

The transistor and flow figures in this section come from one run of `.ci/run` on a fresh clone of commit a3aaee3 (`signoff run` on signoff/sorbit.toml and signoff/int1_core.toml, read from their run folders), whose circuits and bench decks are unchanged since. The model rows come from the model bench at each corner on commit 9a6115b (`signoff sim signoff/sorbit.toml model --corner CORNER`), which simulates int1's chopped gain at every temperature. Transistor figures are ngspice runs with the int1 core extracted from its layout and every other block from its schematic. Model figures come from the Python model (model/), which simulates its blocks at the same corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low). The converter runs use the options of benches/converter_options.inc, which `make convergence` proved at tt, -40 C and at fast_hot (doc/convergence.md). Every converter run had zero retiming misses and zero D glitches.

| Row | Source | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| resolution: rms of 10 ms conversions, simulated / card | model | at most 5 mK | 1.67 / 0.43 | 8.62 / 1.66 | 1.75 / 0.68 | open (tool:, card stands in) |
| readout_error: after a first-order fit, simulated / card | model | at most 20 mK | 14.6 / 6.1 | 7.8 / 1.9 | 55.1 / 18.8 | open (tool:, card stands in) |
| range_low, range_high: bitstream average on the card | model | 0.15 to 0.85 | 0.338 to 0.633 | 0.354 to 0.654 | 0.349 to 0.629 | met |
| resolution_stretch (stretch) | model | at most 1 mK | 1.67 | 8.62 | 1.75 | missed |
| supply_sensitivity (stretch), simulated / card | model | at most 50 mK/V | 474 / 126 | 482 / 123 | 479 / 133 | missed |
| agreement: transistor sinc2 average against the model's | transistors, model | at most 0.01 | 7.5e-05 | 2.5e-05 | 2.5e-05 | met |
| function_typical: sinc2 average against the ideal, whole converter | transistors | at most 0.01 | 1.50e-05 (-40 C), 2.86e-05 (27 C), 8.15e-06 (85 C) |  |  | met |
| function_corners: readout at mu = 0.15 and 0.85, card currents | transistors | at most 0.01 | 1.91e-05, 1.12e-05 | 4.67e-05, 3.74e-05 | 7.35e-05, 3.93e-05 | met |
| retiming, retiming_temperatures, retiming_ends (project rows) | transistors | 0 of 400 | 0 | 0 | 0 | met |
| offset: residual offset of int1 from the bridge impedance, 30 mismatch samples | schematic, extracted core | at most 50 uV | 20.9 uV |  |  | met |
| offset_duty: the same at 49.7 and 50.3 % CLK duty (project row) | schematic, extracted core | at most 50 uV | 49.1, 24.0 uV |  |  | met |
| phase_margin_dm: int1 differential loop | extracted | at least 55 deg | 81.2 | 70.5 | 78.1 | met |
| phase_margin_cm: int1 common-mode loop | extracted | at least 55 deg | 64.6 | 69.3 | 58.3 | met |
| int2_phase_margin_cm: int2 common-mode loop | schematic | at least 45 deg | 81.9 | 83.7 | 79.8 | met |
| startup: EN rising to every bias current within 1 % | transistors | at most 50 us | 4.43 | 8.15 | 4.32 | met |
| power: supply power at 1.8 V and 27 C | transistors | at most 250 uW | 122.9 | 106.5 | 145.9 | met |
| enable_off_current: supply current with EN low (project row) | transistors | at most 1 uA | 0.204 | 0.112 | 0.474 | met |
| comparator_timing: spread of the D crossing over 1 to 300 mV (project row) | schematic | at most 25 ps |  | 1.06 |  | met |
| int1_chopped_gain: int1 gain with its choppers running (project row) | extracted | at least 70 dB | 82.0 | 86.7 | 70.1 | met |
| decimator_bench, decimator_reset: failures and unknown outputs | RTL, Icarus | 0 | 0, 0 |  |  | met |
| decimator_violations, setup and hold slack: routed on sky130hd, slow and fast corners, 5 % derate | OpenROAD | 0, at least 0 ns | 0, 896.4 ns, 0.094 ns |  |  | met |

ngspice drops the temperature coefficient of the xhigh_po body, so the model gives every temperature figure twice: as simulated, and with the card's coefficient restored. The simulated reading has a quarter of the card's sensitivity, so the same error in mu reads four times larger in mK. The row takes the worse reading. The two rows that fail only as simulated stand in `signoff/pending` with reasons that start with 'tool:', and the card figures stand in. The resolution at slow_cold is set by the DAC edge charge near mu = 1/2 (doc/notes/model_edge_charge_tones.md), and the readout error at fast_hot by int1's gain, offset and edge charge at 85 C. The supply sensitivity comes from the voltage coefficient of the xhigh_po bodies (doc/notes/model_supply_sensitivity.md). The resolution is an estimate from `.noise` runs with the chopper held, because ngspice has no periodic noise analysis.

The ends bench scales every xhigh_po length of its bridge by the card's temperature factor at the run temperature, so the readout there carries the card's DAC and bridge currents. The modulator bench reads the converter's own bridge as ngspice simulates it, which keeps mu between 0.46 and 0.54. Its post script also runs the loop model for the same 400 clocks from the replica currents of its deck and prints model_average and agreement, and it prints the earliest and latest BS edge after CLK rises (17.4 ns at fast_hot to 29.9 ns at slow_cold), which the decimator's timing constraints hold.

The modulator and ends benches also print the virtual-ground swing: vg_settled_mv is the largest A - B a quarter period after CLK falls, and vg_peak_mv includes the transient after each DAC edge.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| modulator, mu near 0.5 | 1.9 mV (121 mV peak) at -40 C, 1.7 mV (121 mV peak) at 27 C, 1.9 mV (123 mV peak) at 85 C | 1.8 mV (124 mV peak) | 2.5 mV (135 mV peak) |
| ends, mu = 0.15 | 2.8 mV (111 mV peak) | 2.4 mV (98 mV peak) | 4.0 mV (142 mV peak) |
| ends, mu = 0.85 | 2.9 mV (110 mV peak) | 2.4 mV (97 mV peak) | 4.0 mV (143 mV peak) |

int1 was designed to hold the settled virtual grounds within 2 mV. It does near mu = 0.5 at tt and slow_cold, but not at fast_hot or at the ends of the range with the card's currents, which stands in `signoff/pending` as int1_virtual_ground_ends.

The drawn core (signoff/int1_core.toml) ended SIGNOFF PASS: DRC is clean in KLayout and Magic, LVS matches the schematic, phase_margin_dm on its extracted netlist reads 81.2, 70.5 and 78.1 degrees, and the cell is 342.7 by 102.7 um (35,248 um2). `signoff run signoff/sorbit.toml` ended SIGNOFF OPEN with 23 of its 25 rows met and the two model rows above open. All four planted faults were caught: an output chopper gate on the wrong phase (LVS of the core), D driven from the latch (comparator_timing), both Rn drawn 1 um wide (range_low, model) and a decimation window one clock short (decimator_bench).

The datasheet is doc/datasheet.md.

## Recorded runs outside CI

These runs are make targets whose records are committed:

| Target | What it runs | Record |
|---|---|---|
| `make convergence` | the modulator bench at tt, -40 C and at fast_hot, then the same decks with every tolerance halved | doc/convergence.md, generated; both points converged (D edges within 3.4 ps) |
| `make linearity` | the readout from the bench bridge at the card ratios of -40, 20 and 85 C for 1000 clocks each, against the model | doc/linearity.md, generated; run once at tt (three 1025-clock runs of 4,324 to 4,715 CPU seconds, no retiming miss), tabulated again with `--reuse` once the table gained its retiming check |
| `make crossings` | each block's shortest bench at ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with res and cap low; ff with res and cap high | doc/crossings.md, generated |
| `make layout-png` | the picture of the int1 core layout | doc/int1_core_layout.png |
| `make plots SPEC=folder` | the datasheet's curves from the model and int1_loop runs of a sign-off run | doc/plots/*.png, generated by doc/plots.py; the committed curves from the model bench runs of commit 9a6115b and the int1_loop runs of the CI run of commit a3aaee3 (`--loop-spec`) |

The CPU table of a converter run (by event and by block) is in doc/notes/converter_cpu_time.md, and the choice of the converter options in doc/notes/converter_options.md.

## CPU time

One converter run of 425 clocks took 26 to 34 CPU minutes in the CI run above (1,576 to 2,008 s by ngspice's own count) with the options of benches/converter_options.inc, against the 10 of the plan, and `signoff run signoff/sorbit.toml` simulates the converter twelve times. Two of them, the modulator at tt and at tt with temp = 27, are the same simulation, because signoff keeps a row with a temperature apart from one without. The model bench took 11.3 to 11.9 CPU minutes a corner in that run, against about 5, most of it in its DAC edge transients, and 13.4 to 14.1 in the runs of commit 9a6115b on a busier machine, which simulate the chopped gain at three temperatures. The planted Rn fault runs it again at every corner. The CI run above spent 478.5 CPU minutes in its sign-off runs (printed at the end of `.ci/run`) and 94 minutes on 8 cores, over the 180 CPU minutes of the plan, so a machine with 2 cores would not finish it within two hours. The CI run of commit 2340d23 spent 679.3 CPU minutes and 119 minutes, with the same Newton iteration counts in every converter run and the same figures, on a slower machine. All three stand in `signoff/pending`, and doc/notes/converter_cpu_time.md says where the converter's time goes.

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
