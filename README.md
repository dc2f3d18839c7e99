# SORBIT

SORBIT is a temperature-to-digital converter IP for the temperature-compensation loop of a MEMS resonator on SKY130. A Wheatstone bridge of two poly resistor types with opposite temperature coefficients is read in current by a second-order continuous-time delta-sigma modulator at 500 kHz. Its first integrator is chopped at the sampling frequency, so that its offset and 1/f noise leave the signal band. The bitstream average depends only on resistor ratios:

    mu = 1/2 + (Rdac/2) (1/Rn - 1/Rp)

The target is 5 mK rms in a 10 ms conversion from -40 to 85 C on a 1.62 to 1.98 V supply. A sinc2 decimator will turn the bitstream into a code every 5 ms.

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
  bias: constant-gm with start-up      clkgen: EN synchroniser, clock gates,
                                               chopper phases, CLKR (RC delay)
```

The converter is the bridge and the readout. Every analog block is a transistor-level xschem schematic, and the upper levels (int1, readout, sorbit) are SPICE. No layout is drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Results

Every figure is from the schematic (no layout is drawn yet), simulated by `signoff run signoff/sorbit.toml` as `.ci/run` calls it, at the locked corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical: sinc2 average against the ideal average, whole converter | at most 0.01 | 0.0025 (27 C), 0.00002 (85 C), 0.0064 (-40 C) | | | met |
| function_corners: readout at mu = 0.15 and 0.85 | at most 0.01 | 0.00079, 0.00045 | 0.00053, 0.00025 | 0.00056, 0.00005 | met |
| offset: residual offset of int1, 30 mismatch samples | at most 50 uV | 14.2 uV worst | | | met |
| offset_duty: the same at 49.7 and 50.3 % CLK duty cycle (project row) | at most 50 uV | 32.0 uV worst | | | met |
| phase_margin_dm: int1 differential loop | at least 55 deg | 86.8 | 79.0 | 77.0 | met |
| phase_margin_cm: int1 common-mode loop | at least 55 deg | 72.5 | 72.9 | 69.9 | met |
| int2_phase_margin_cm: int2 common-mode loop | at least 45 deg | 81.8 | 84.4 | 78.6 | met |
| startup: EN rising to every bias current within 1 % | at most 50 us | 4.4 | 8.2 | 4.4 | met |
| power: supply power at 1.8 V and 27 C | at most 250 uW | 131.6 | 108.4 | 169.3 | met |
| retiming: clocks where the retimed DAC state is not the comparator's decision (project row) | 0 of 400 | 13 (27 C), 0 (85 C), 95 (-40 C) | 75 | 90 | pending |
| resolution, readout_error, range_low, range_high, agreement | | | | | pending: the model is not built yet |
| decimator_bench, decimator_reset, decimator_flow rows | | | | | pending: the decimator is not built yet |

The function rows are met with the retiming misses present: at tt and -40 C the retimed D disagreed with the comparator's decision in 95 of the 400 clocks, and the error of 0.0064 there includes their effect. Their cause is in the simulation of the kit flip-flop and is described under retiming in `signoff/pending`.

The modulator and ends benches also print the virtual-ground swing: vg_settled_mv is the largest A - B a quarter period after CLK falls, and vg_peak_mv includes the transient after each DAC edge, where A - B swings to about 100 to 130 mV for some 40 ns while int1's output stage takes up the new current.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| modulator, mu near 0.5: settled A - B | 1.7 mV (27 C), 1.8 mV (85 C), 1.9 mV (-40 C) | 1.7 mV | 219 mV, a retiming episode (about 2 mV elsewhere in the run) |
| ends, mu = 0.15: settled A - B | 112 mV, a retiming episode | 2.8 mV | 3.3 mV |
| ends, mu = 0.85: settled A - B | 2.9 mV | 2.7 mV | 5.0 mV |

Near mu = 0.5, int1 holds the virtual grounds within the 2 mV it was designed for. At the ends of the range it does not: the settled swing is 2.7 to 5.0 mV, and at fast_hot with mu = 0.15 it is 3.3 mV in a run with no retiming miss, so this is int1's own shortfall. It stands in `signoff/pending` as int1_virtual_ground_ends. Where the retiming flip-flop misses a decision for several clocks, int1 is driven toward its rail (up to 282 mV of A - B at fast_hot), and in that run the loop recovered within two clocks of the flip-flop following again.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| CLK | input | 500 kHz, duty cycle 50 +- 0.3 % (a flip-flop divider meets it), edges under 5 ns |
| EN | input | high runs the converter, low removes the bias currents and stops the analog clocks |
| BS | output | bitstream, one bit for each CLK period, updated about 20 ns after CLK rises; sample it on CLK falling |

The chopper phases follow the halves of CLK, so a duty-cycle error d leaves about 2d times int1's raw offset (up to 4.7 mV over 30 mismatch samples) as residual offset. Hold the duty cycle within the tolerance above.

## Building and testing

You need xschem, ngspice and the SKY130 PDK under `PDK_ROOT`, which the machine provides, and `signoff`, the project's sign-off command. A release needs the last line of `signoff run signoff/sorbit.toml` to read SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

    make          # netlist every schematic and run the converter at tt
    make check    # unit tests, then signoff run on every configuration in signoff/

`make` prints the sinc2-weighted bitstream average over 400 clocks, the ideal average from the replica bridges and their difference (`error`). CI runs `.ci/run`, which installs what it uses, calls `make check` and prints `signoff/pending`.

### Notes on CI

`signoff run` simulates the modulator bench at six points (tt at -40, 27 and 85 C for function_typical, and the three corners for agreement, which stays pending until the model exists) and the ends bench at six (two values of mu at three corners). One modulator run of 460 clocks took about 13 minutes at tt and 27 C, 15 minutes at slow_cold and 19 minutes at tt and -40 C (wall time of a run that had a core of its own, which is close to its CPU time), against the plan's 5 minutes. It stands in `signoff/pending` as modulator_cpu_time. On 8 cores the spec check of the sign-off run took 26 minutes (1582 s), and the whole of `.ci/run` about 29 minutes. The converter decks share their options and stimulus (benches/converter_options.inc and benches/converter_stimulus.inc): the trapezoidal rule is damped slightly (`xmu=0.45`) and the charge tolerance is 0.1 pC. The reasons are in doc/notes/converter_sim_time.md and doc/notes/comparator_retiming_capture.md.

With EN low, the converter still draws 19 uA at the operating point (power bench, tt). That is listed in `signoff/pending` as enable_off_current.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE upper levels (int1, readout, sorbit) |
| benches | ngspice decks and the bitstream measurement |
| signoff | the sign-off configuration, the copied limits file and the pending list |
| tests | unit tests of the measurement code and their cases |
| doc | design review table and design notes |
