# Block simulations of the model

The converter model takes its block parameters from ngspice runs of the leaf cells at the corner's process and supply, at -40, 27 and 85 C. `python3 -m model` calls `model.blocks.simulate()`, which writes each deck from its template in model/decks/ into `$SIGNOFF_DIR/blocks/`, includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (int1_core extracted), runs ngspice with one thread, and writes the figures to `$SIGNOFF_DIR/blocks.json`. You can run the blocks alone with the same variables set:

    python3 -m model.blocks -j 3

This prints the scalar figures as `name = value` lines and exits 1 if any run or parse fails. `-j` sets how many ngspice processes run at once (one by default).

## Decks

| Deck | Circuit | Figures |
|---|---|---|
| bridge.sp | bridge cell, A and B held at VDD/2, D high and low | Rp, Rn, Rdac with its switch, switch part, both sides, also at 1.62 and 1.98 V at 27 C, and the corner's xhigh_po sheet |
| transfer.sp | int1 core with the chopper held in each phase, bias cell, bridge impedance, int2 and comparator as load, outputs tied by a probe source | A - B against the differential output current, both phases averaged, and the held-chopper gain |
| gain.sp | the circuit of benches/int1_gain.sp with the core extracted and fewer clocks | chopped gain at -40, 27 and 85 C |
| int1_noise.sp | int1 with C1, chopper held, 53.5 kohm of generic_po at each input, a 20 Mohm DC path beside each C1 | int1's white input noise at 1 kHz |
| bridge_noise.sp | bridge cell alone, A and B held at VDD/2 through 1 MH | bridge noise at A - B, with 4kT/R of each xhigh_po body added |
| offset.sp | the circuit of benches/offset.sp | residual offset of one mismatch sample at the three temperatures |
| edge.sp | int1 with C1, clkgen and bias, benches/bench_bridge.inc at mu, D and DB from buf_4 drivers | net C1 charge of one extra rising-plus-falling D pair |

Every resistance of the bridge is the voltage from its rail to the held node over its own current, read from the kit resistor's element current. The enable header therefore counts in the top resistors and the switch in Rdac. ngspice holds the xhigh_po body at its 25 C value, so Rn and Rdac come out flat in temperature, and the card reading is the model's. A body node above VDD + 0.1 V stops the run, because the kit model can converge to hundreds of volts.

The transfer is measured with the output difference held at zero by a 0 V source from OUTP to OUTN, whose current is the differential current that C1 would carry (positive from A into C1 and on to OUTN). A coarse ramp first finds the A - B at which the current passes 16 uA. A is then ramped from zero to 1.2 times that value on each side, over 20 ms so that the curve is static, and the two chopper phases are averaged at equal currents. The first 1 % of each ramp, where the transient leaves its operating point, is left out, and blocks.json keeps the curve within 20 uA. With the outputs held at 0.1 V and -0.1 V in turn, the input difference at zero current gives the held-chopper gain. The chopped gain is a clocked transient of about 50 CPU seconds at each temperature, and blocks.json keeps the held-chopper gain beside it (`gain_db`, `gain_held_db`). The held gain is no stand-in for the chopped one at the other temperatures: from 27 to 85 C at fast_hot it falls by 12.7 dB and the chopped gain by 9.8 dB, so an estimate from the held gain's change read 67.3 dB at 85 C where the chopped transient gives 70.1 dB. The level steps at clock 12. At slow_cold and -40 C the bias cell and the servo settle slowly, and a step at clock 9 failed the deck's settling test. With the step at clock 11 and at 13 that point read 86.6 and 88.8 dB, so the gain above 80 dB is known only to about 2 dB, which moves no model figure.

The noise figures are densities at 1 kHz in V^2/Hz, differential at the virtual grounds. For int1, the thermal and shot terms of every device in the core and the bias cell are summed at the output and divided by the gain from a source in series with A, without the flicker terms, because chopping moves those to the clock. The bridge figure is the .noise output at A - B plus, for each xhigh_po body, 4kT over its resistance times the square of its transfer to A - B from an AC run with a 1 A source across the body. ngspice leaves those bodies out of .noise because their resistance depends on their voltage, and tests/test_blocks.py shows on a single xhigh_po resistor that the sum equals 4kTR.

Each offset sample gets a copy of the corner's header with the kit's mismatch switch on and its own seed. One ngspice session runs the transient at -40, 27 and 85 C, so the three figures belong to the same devices. The figure is A - B averaged over one clock after five, plus 53.5 kohm times the difference of the pin currents, as in benches/offset.py. The seeds are 1, 2 and 3.

For the edge charge, D runs a pattern with a given number of rising-plus-falling pairs over a window of clocks, then a pattern with the same duty and more pairs. The difference of the C1 charge between the two windows, over the extra pairs, is the net charge error of one pair against ideal steps. The windows start a quarter clock after CLK rises, twelve clocks after the start, and every window begins with the same bit, so the ideal charge of both windows is equal. The duty equals mu, so int1 does not drift. The run fails if A - B averaged over either of the two clocks before the first window exceeds 5 mV, because int1 has then not recovered from the start. Settled, those averages are below about 2 mV.

| mu | First window | Second window | Extra pairs |
|---|---|---|---|
| 0.25 | 11000000 | 10001000 | 1 |
| 0.5 | 1100 | 1010 | 1 |
| 0.75 | 11111100 | 11101110 | 1 |

With six clocks before the first window, the edge charge at tt, 27 C and mu = 0.5 read -2.37 fC with a 20 ns and with a 100 ns maximum step, and with reltol and chgtol halved, so the solver settings do not move it. The number of clocks does: twelve gave -0.38 fC, and eighteen gave -0.31 fC. At 27 C and mu = 0.75 twelve and eighteen clocks gave 1.09 fC, and at 85 C and mu = 0.25 3.30 and 3.44 fC (tt, extracted core, `model.blocks.simulate_edge` run with its settle count changed). A charge below about 0.2 fC is therefore not resolved.

The edge deck runs with reltol 3e-4. Against reltol 1e-4 the edge charge moved by at most 0.06 fC (tt at -40 C and mu = 0.25, 0.62 to 0.56 fC; tt at 27 C and 0.5, -0.38 to -0.35; tt at 85 C and 0.75, 2.81 to 2.85; fast_hot at 85 C and 0.25, 17.69 both), within the 0.2 fC that the settling resolves, at about three quarters of the CPU time. reltol 1e-3 moved the point at 85 C and mu = 0.75 to 3.06 fC. The deck files of the CI run of commit a3aaee3 were run by ngspice with only the tolerance changed.

Before these two changes, a run of every block at one corner spent 756 CPU seconds at tt and slow_cold and 797 at fast_hot, with the three corners run at once on a shared machine (`signoff sim signoff/sorbit.toml model --corner CORNER --out build/blocks/final_CORNER`). At tt the edge runs took 583 s of it, the offset samples 87 s, the chopped gain 45 s, the transfer 43 s and the rest 5 s. With the chopped gain at three temperatures and the edge deck at reltol 3e-4, a run of every block took 806, 823 and 847 CPU seconds at tt, slow_cold and fast_hot (`signoff sim signoff/sorbit.toml model --corner CORNER --out build/blocks/new_CORNER`), with the three corners, the three `make linearity` converter runs and the unit tests sharing eight cores. The machine was busier than in the first measurement, so the two compare only roughly.
