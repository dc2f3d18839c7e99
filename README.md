# SORBIT

SORBIT is a temperature-to-digital converter IP for the temperature-compensation loop of a MEMS resonator on SKY130. A Wheatstone bridge of two poly resistor types with opposite temperature coefficients is read in current by a second-order continuous-time delta-sigma modulator at 500 kHz. Its first integrator is chopped at the sampling frequency, so that its offset and 1/f noise leave the signal band. The bitstream average depends only on resistor ratios:

    mu = 1/2 + (Rdac/2) (1/Rn - 1/Rp)

A sinc2 decimator will turn the bitstream into a code every 5 ms. The target is 5 mK rms in a 10 ms conversion from -40 to 85 C on a 1.62 to 1.98 V supply.

```
            VDD
             |
  +----------+---------+  A  +-------------------+ y1  +-------+ y2
  | bridge             |---->| int1              |---->| int2  |-----+
  |  Rp generic_po     |  B  | input chopper,    |--+  | gm-C  |     |
  |  Rn, Rdac xhigh_po |---->| folded cascode,   |  |  +-------+     v
  |  DAC switches      |     | output choppers,  |  +---------> comparator (y2 + 1.5 y1)
  +---------^----------+     | class-AB, C1      |               StrongARM, SR latch
            |                +-------------------+                    |
            +---- D, DB <---- drivers <---- retiming flip-flop <-------+----> BS
  bias: constant-gm with start-up     clkgen: EN synchroniser, clock gate, chopper phases
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| CLK | input | 500 kHz, duty cycle 50 +- 0.3 % (a flip-flop divider meets it), edges under 5 ns |
| EN | input | high runs the converter, low removes every bias current and stops the analog clocks |
| BS | output | bitstream, one bit for each CLK period, updated about 20 ns after CLK rises; sample it on CLK falling |

## Building and testing

You need the tools that the machine provides (xschem, ngspice, the SKY130 PDK under `PDK_ROOT`) and `signoff`, the project's sign-off command. A release needs the last line of `signoff run signoff/sorbit.toml` to read SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

    make          # netlist every schematic and run the converter at tt
    make check    # unit tests, then signoff run on every configuration in signoff/

CI runs `.ci/run`, which installs what it uses and calls `make check`, then prints `signoff/pending`.

CI_NOTES

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE upper levels (int1, readout, sorbit) |
| benches | ngspice decks and the bitstream measurement |
| signoff | the sign-off configuration, the copied limits file and the pending list |
| tests | unit tests of the measurement code and their cases |
| doc | design review table and design notes |
