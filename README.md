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

RESULTS_TABLE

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

CI_NOTES

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE upper levels (int1, readout, sorbit) |
| benches | ngspice decks and the bitstream measurement |
| signoff | the sign-off configuration, the copied limits file and the pending list |
| tests | unit tests of the measurement code and their cases |
| doc | design review table and design notes |
