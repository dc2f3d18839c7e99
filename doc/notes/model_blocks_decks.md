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
| edge.sp | int1 with C1, clkgen and bias, benches/bench_bridge.inc at mu, D and DB from the comparator's own driver inverters, started from a quiet run | net C1 charge of one extra rising-plus-falling D pair |

Every resistance of the bridge is the voltage from its rail to the held node over its own current, read from the kit resistor's element current. The enable header therefore counts in the top resistors and the switch in Rdac. ngspice holds the xhigh_po body at its 25 C value, so Rn and Rdac come out flat in temperature, and the card reading is the model's. A body node above VDD + 0.1 V stops the run, because the kit model can converge to hundreds of volts.

The transfer is measured with the output difference held at zero by a 0 V source from OUTP to OUTN, whose current is the differential current that C1 would carry (positive from A into C1 and on to OUTN). A coarse ramp first finds the A - B at which the current passes 16 uA. A is then ramped from zero to 1.2 times that value on each side, over 20 ms so that the curve is static, and the two chopper phases are averaged at equal currents. The first 1 % of each ramp, where the transient leaves its operating point, is left out, and blocks.json keeps the curve within 20 uA. With the outputs held at 0.1 V and -0.1 V in turn, the input difference at zero current gives the held-chopper gain. The chopped gain is a clocked transient of about 25 CPU seconds at each temperature, and blocks.json keeps the held-chopper gain beside it (`gain_db`, `gain_held_db`). The held gain is no stand-in for the chopped one at the other temperatures: from 27 to 85 C at fast_hot it falls by 12.7 dB and the chopped gain by 9.8 dB, so an estimate from the held gain's change read 67.3 dB at 85 C where the chopped transient gives 70.1 dB. The level steps at clock 12. At slow_cold and -40 C the bias cell and the servo settle slowly, and a step at clock 9 failed the deck's settling test. With the step at clock 11 and at 13 that point read 86.6 and 88.8 dB, so the gain above 80 dB is known only to about 2 dB, which moves no model figure.

The noise figures are densities at 1 kHz in V^2/Hz, differential at the virtual grounds. For int1, the thermal and shot terms of every device in the core and the bias cell are summed at the output and divided by the gain from a source in series with A, without the flicker terms, because chopping moves those to the clock. The bridge figure is the .noise output at A - B plus, for each xhigh_po body, 4kT over its resistance times the square of its transfer to A - B from an AC run with a 1 A source across the body. ngspice leaves those bodies out of .noise because their resistance depends on their voltage, and tests/test_blocks.py shows on a single xhigh_po resistor that the sum equals 4kTR.

Each offset sample gets a copy of the corner's header with the kit's mismatch switch on and its own seed. One ngspice session runs the transient at -40, 27 and 85 C, so the three figures belong to the same devices. The figure is A - B averaged over one clock after five, plus 53.5 kohm times the difference of the pin currents, as in benches/offset.py. The seeds are 1, 2 and 3.

For the edge charge, D runs a pattern with a given number of rising-plus-falling pairs over a window of clocks, then a pattern with the same duty and more pairs, then the first pattern again. The C1 charge of the second window less the mean of the two others, over the extra pairs, is the net charge error of one pair against ideal steps. The windows start a quarter clock after CLK rises, every window begins with the same bit and follows the same bit, so the ideal charge of every window is equal. The duty equals mu, so int1 does not drift far. Each window charge is read from the integrated C1 current less its value at the first window, because a `meas` result keeps seven digits, which on the integral since the start is 0.01 fC.

Both patterns put their ones at the same mean position in the window, so int1's output has the same mean over both windows to first order, and int1's finite gain leaks the same charge through the bridge in each. The mean of the first pattern's two windows removes the drift that the bench bridge's residual imbalance gives the output from one window to the next. The first edge deck compared two windows of patterns whose ones sat at different mean positions (11000000 against 10001000 at mu = 0.25), and that leak, which the model applies again through int1's gain, made up most of its figure at 85 C (dac_edge_shaping.md).

| mu | Lead-in | First and third window | Second window | Extra pairs |
|---|---|---|---|---|
| 0.25 | 1000 | 00110000 | 01001000 | 1 |
| 0.5 | 10 | 00111100 | 01100110 | 1 |
| 0.75 | 0111 | 11001111 | 10110111 | 1 |

The deck starts settled. A quiet transient of 20 us with CLK held low, D held at its first bit and int1's output difference fed back to the virtual grounds by two 15 uS transconductances lets the bias cell, the CMFB and int1 settle in about 130 time steps. Its last values of A, B, the output common mode and int1's class-AB nodes (X1, X2, Y1, Y2) then start the measurement as initial conditions, with the feedback removed, the output difference at zero and CLK and D running. clkgen's synchroniser latches start set in both runs, so ENA is high and PH2 conducts while CLK is low. (With the kit-cell clkgen the deck set its dfrtp_1 flip-flops and its dlclkp_1 gate on the inverted clock. The clkgen of the project's own transistors has no gate latch on that clock, because PH2B takes ENA directly.) The lead-in has the patterns' duty and ends on their last bit, so the windows start within about 0.25 V of a zero output difference. The run fails if ENA was low or A - B exceeded 5 mV at the end of the quiet run, if ENA fell during the measurement, or if A - B averaged over either of the two clocks before the first window exceeds 5 mV.

The charge a pair depends on int1's output level during the windows, mostly through the finite-gain leak of the two patterns' different output swings. Started 0.3 V below and above zero output difference, tt at 85 C and mu = 0.25 read 3.37 and 4.33 fC against 3.63 fC, slow_cold at -40 C and mu = 0.5 read -0.78 and -1.00 fC against -0.89 fC, and slow_cold at 27 C and mu = 0.5 stayed within 0.04 fC. The figure is therefore defined with the windows near zero output difference, where the loop holds int1's mean output in the converter.

### Settling and resolution

The earlier edge deck started with the outputs at mid supply and EN rising at the first clocks, and ran twelve clocks before its first window. At slow_cold and -40 C that start was not settled, although A - B passed the 5 mV test: with mu = 0.5 the charge read -1.91 fC after twelve clocks, -0.852 fC after 24 and -0.842 fC after 36 (scratch runs of `model.blocks.simulate_edge` with the settle count changed). The quiet start reads -0.91 fC there with a two-clock lead-in and -0.905 fC with eight clocks, and the per-clock charges of the first pattern repeat within 0.03 fC from the fourth clock on. With the output level matched, the quiet start also reproduces the long start: slow_cold at -40 C and mu = 0.5 after 36 clocks from the old start sat near -0.05 V and read -0.842 fC, and the quiet start reads about -0.87 fC at that level; tt at 85 C and mu = 0.25 read 3.32 fC with the old start near -0.2 V and 3.37 fC started at -0.3 V.

The deck runs with reltol 3e-4 and chgtol 1e-14. Against both halved, the charge moved by 0.10 fC at tt, 85 C and mu = 0.25 (3.553 and 3.650 fC), 0.03 fC at tt, 27 C and 0.5 (-0.308 and -0.338), 0.04 fC at fast_hot, 85 C and 0.25 (21.29 and 21.32) and 0.07 fC at fast_hot, 85 C and 0.5 (2.94 and 3.01). The settling, the solver and the 0.01 fC of the old readout thus resolve the charge to about 0.1 fC, and the output level adds up to about 0.1 fC more at 85 C.

## CPU time

Each deck prints its own CPU time (`blocks: NAME done in T s, C CPU s`), taken from ngspice's process, and blocks.json keeps the total of the block simulations. The header is the combined kit's continuous models, which load in about 0.1 s, so a separate ngspice for each deck costs nothing worth merging.

On commit 9a6115b's machine a run of every block took 806, 823 and 847 CPU seconds at tt, slow_cold and fast_hot, and the CI run of commit 2340d23 945 to 1,046. On the machine of the runs below, the same decks (commit 48956d0) took 361, 382 and 389 CPU seconds (`python3 benches/cpu_time.py RECORD signoff sim signoff/sorbit.toml model --corner CORNER -j 1 --out /work/runs/model/CORNER_before`), so that machine is about 2.2 times faster. At tt the nine edge runs took 198 s of it, the chopped gain 80 s, the offset samples 51 s, the transfer 19 s, the loop 6 s and the rest 4 s.

Single decks were run with `model.blocks` from a scratch copy of the model with one setting changed, at the corner's header and netlist of those runs. The edge points are tt at 85 C and mu = 0.25 and slow_cold at -40 C and mu = 0.5 unless named.

| Change | CPU seconds | Figures | Kept |
|---|---|---|---|
| Edge deck started enabled, int1's inputs and outputs held at mid supply at the operating point (tt, 27 C, mu = 0.5, twelve clocks) | 19.3 for the deck, 16.8 before | -0.323 fC, but the first window 1.4 fC off, because X1 to Y2 sat near 1.5 V at the operating point and the outputs fell to ground when released | no |
| Operating point with 10 kohm beside each C1 and ENA forced, its int1 nodes as start values, two clocks | 12.5 at tt, 27 C, mu = 0.5 | -0.320 fC at tt; at slow_cold and -40 C both outputs at ground | no |
| The same with a differential feedback of 100 uS | | the same false point, with both chopper phases off because clkgen's PH2 clock gate was not set | no |
| Quiet transient start with the clock gate set, 100 uS of feedback | | the loop oscillated, A - B swung by 140 mV | no |
| Quiet start with 30 uS, two clocks of the first pattern as lead-in | 10.3 at slow_cold | -0.717 fC with the windows at -0.35 V | no |
| Quiet start with the lead-in at the patterns' duty | 17.2 and 10.3 | 3.626 and -0.910 fC | yes |
| KLU | 16.8 and 11.6, the same time steps | 3.625 and -0.909 fC | no |
| chgtol 1e-14 | 12.1 and 7.4, 37 % fewer time steps | 3.553 and -0.911 fC, halved tolerances 3.650 fC | yes |
| reltol 1e-3 | 8.2 and 6.5 | 3.802 and -1.059 fC | no |
| trtol 14 | 11.5 and 8.5 | 3.742 and -0.963 fC | no |
| Maximum step 200 ns | 17.4 and 10.6, 2 % fewer time steps | 3.749 and -0.898 fC | no |
| Window charges by `meas ... integ` | | windows 17 fC apart, the integral takes no part step at its limits | no |
| Chopped gain started enabled, level step at clock 6 | 19.8 at tt, 27 C, 26 before | 81.993 against 82.043 dB; at slow_cold and -40 C the transient's operating point failed and the output railed | no |
| Chopped gain with a 40 ns maximum step | 7603 time steps against 8189 at tt, 27 C | 82.011 dB | no |
| Offset samples started enabled, three clocks | 14.0 against 17 for one sample | within 0.1 uV of the old start, but the operating point put both outputs near ground at fast_hot and 27 C, and with nodesets at slow_cold and 85 C | no |
| All kept changes, whole bench | 248, 252 and 258 at tt, slow_cold and fast_hot | see below | yes |

With every kept change the bench took 248.1, 251.7 and 257.9 CPU seconds at tt, slow_cold and fast_hot (`python3 benches/cpu_time.py RECORD signoff sim signoff/sorbit.toml model --corner CORNER -j 1 --out /work/runs/model/CORNER_final`, tt and slow_cold side by side, extracted int1 core). The edge runs took 88, 85 and 107 s of it, the chopped gain 80, 75 and 81 s, the offset samples 49, 46 and 46 s and the transfer 20, 32 and 15 s. On commit 9a6115b's machine that would be about 550 s a corner. The chopped gain, the offsets, the transfer, the noise and the bridge read exactly as before, and the edge charges and the model figures moved as follows (before: the decks of commit 48956d0 in /work/runs/model/CORNER_before).

| Corner | Edge charge a pair at -40 C, fC (mu 0.25 / 0.5 / 0.75), before and after | At 27 C | At 85 C |
|---|---|---|---|
| tt | 0.56 / -0.53 / 1.06 and 0.61 / -0.63 / 0.91 | 0.90 / -0.35 / 1.15 and 0.65 / -0.31 / 0.87 | 3.32 / 0.11 / 2.85 and 3.55 / -0.10 / 2.38 |
| slow_cold | -1.76 / -1.91 / -0.18 and -0.60 / -0.91 / 0.82 | -0.67 / -0.97 / 0.17 and -0.16 / -0.57 / 0.39 | -0.06 / -0.66 / 0.51 and 0.22 / -0.50 / 0.51 |
| fast_hot | 1.79 / -0.20 / 2.06 and 1.45 / -0.32 / 1.96 | 3.66 / 0.32 / 3.37 and 3.70 / 0.45 / 2.34 | 17.69 / 3.63 / 14.01 and 21.29 / 2.94 / 7.45 |

| Figure, simulated / card, before and after | tt | slow_cold | fast_hot |
|---|---|---|---|
| resolution_mk | 1.667 / 0.434 and 1.513 / 0.393 | 8.620 / 1.655 and 3.145 / 0.681 | 1.749 / 0.684 and 1.126 / 0.519 |
| readout_error_mk | 14.59 / 6.06 and 10.79 / 4.92 | 7.78 / 1.87 and 3.77 / 2.44 | 55.07 / 18.79 and 40.52 / 10.50 |
| mu_min | 0.464624 / 0.338132 and 0.464626 / 0.338132 | 0.483958 / 0.353809 and 0.483933 / 0.353780 | 0.467720 / 0.348895 and 0.467722 / 0.348899 |
| mu_max | 0.541753 / 0.632947 and 0.541758 / 0.632952 | 0.559044 / 0.653614 and 0.559041 / 0.653613 | 0.544481 / 0.629399 and 0.544507 / 0.629444 |
| supply_sensitivity_mk_per_v | 473.72 / 125.66 and 473.17 / 125.66 | 482.19 / 122.64 and 482.17 / 122.48 | 478.64 / 133.01 and 478.57 / 133.08 |

The edge charges moved by more than the 0.1 fC that the speed changes alone keep, because the old windows sat where the bench bridge's residual imbalance had carried int1's output, from -0.2 to -0.45 V at tt and down to -1.19 V at fast_hot and 85 C, and at slow_cold and -40 C had not settled. The new windows sit between +0.05 and +0.34 V. The resolution at slow_cold falls from 8.62 to 3.15 mK as simulated, because the charge near mu = 1/2 at -40 C is now -0.91 fC instead of -1.91 fC.
