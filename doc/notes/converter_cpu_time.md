# CPU time of a converter run

Options that resolve every comparator and flip-flop decision (converter_options.md) cost several times the time points of the first converter's options. This note records where a converter run spends its time and what was cut.

## By event

The time points of a modulator run at tt and 27 C (`make sim` with chgtol 1e-15 and trtol 1, 427 clocks, 202,843 accepted points) were counted by their place in the clock period, over the clocks after the first 25. ngspice's rusage of the 40-clock option runs gives about 5 Newton iterations a point and 75 % of the CPU time in device evaluation (matrix load), so the points stand for the CPU time.

| Event, time after CLK rises | Points a clock | Share |
|---|---|---|
| CLK rises: StrongARM decision, clock gates and synchroniser clocks (0 to 2 ns) | 90 | 19 % |
| PH2 falls and PH1 rises after the gap (2 to 12 ns) | 41 | 9 % |
| CLKR rises: retiming flip-flop, drivers, DAC switches (20 to 30 ns) | 87 | 18 % |
| int1 takes up the new DAC current (30 to 200 ns) | 25 | 5 % |
| CLK falls: comparator reset, PH1 falls (998 to 1004 ns) | 93 | 19 % |
| PH2 rises after the gap (1004 to 1015 ns) | 39 | 8 % |
| CLKR falls: the flip-flop's master opens (1025 to 1060 ns) | 37 | 8 % |
| Between the edges, at most 50 ns a step | 66 | 14 % |
| Total | 477 | |

Seven clock edges a period, each resolved in steps of about 10 ps, take 86 % of the points. None of them can go: they are the comparator, the retiming flip-flop and the chopper phases that the loop is made of.

## By block

The share of one block in the device evaluation was measured by adding a second, idle copy of it to a 20-clock run (tt, -40 C, converged options) and comparing the matrix load time per Newton iteration with the run without the copy. All eight runs shared the machine at the same time. The figures are rough: the bias, with 15 transistors, read 11 %.

| Block | Transistors | Behavioural resistors | Load time per iteration added by a copy |
|---|---|---|---|
| clkgen | 134 | 3 | 16 % |
| int1_core | 62 | 0 | 12 % |
| comparator with flip-flop and drivers | 109 | 0 | 10 % |
| int2 | 39 | 0 | 5 % |
| bias | 15 | 0 | 11 % |
| bridge | 5 | 4 | 1 % |
| two replica bridges (taken out of the transient) | 10 | 8 | 19 % of the whole run (30 clocks) |

Replacing clkgen's three xhigh_po delay resistors by res_high_po changed the load time per iteration by only 2 %. clkgen uses res_high_po now all the same, for its simulated temperature coefficient and its plain body (clkgen_design.md).

## What was cut

| Change | Effect |
|---|---|
| The replica bridges, which give the ideal average, are solved at the operating point in a deck of their own after the run (benches/bitstream.py), not carried through the transient | 19 % of a run |
| 25 warm-up clocks instead of 60: the bias settles within 8 us and the loop within about 10 clocks of ENA, and the sinc2 weights of the first bits of the 400-clock window are small | 8 % |
| KLU | about 11 % |
| The comparator's own six-NAND flip-flop and inverter drivers in place of dfxbp_1, buf_4 and buf_1 (85 device instances to 67), which lets the decks run at trtol 1 instead of 0.5 (comparator_retiming_flip_flop.md) | ends run at fast_hot and mu = 0.85: 16 % fewer Newton iterations (1,225,883 to 1,028,571) and 22 % fewer accepted points, 592 to 472 s of ngspice analysis time (schematic with the int1 core extracted) |
| clkgen from the project's own transistors, 64 in place of 134 in kit cells (clkgen_design.md) | 100-clock modulator runs at tt and 27, -40 and 85 C, before (commit 48956d0) and after, started together: 146, 153 and 147 s of ngspice analysis time became 111, 116 and 110 (24 to 25 %), 97,473, 102,912 and 97,982 time points became 89,004, 92,351 and 87,364 (9 to 11 %), and Newton iterations fell by 10 to 12 % |

Two more cuts were tried and dropped. A maximum step of 200 ns instead of 50 ns glitched D in a 40-clock run, and device bypass held D at mid-supply for a nanosecond, and neither saved more than a fifth.

## Newton tolerances, trtol and the maximum step

Three more changes were tried on the converged options, each on a copy of the decks, in 45-clock runs of the modulator bench at tt and -40 C (`signoff sim signoff/sorbit.toml modulator --corner tt --at temp=-40 --at clocks=45`, four runs side by side on a shared machine). Bits and D edges were compared with the run at the committed options by `benches/convergence.py`'s comparison over the first 30 bits.

| Change to the committed options | Time points (rejected) | Newton iterations | CPU (s) | Bits and D edges |
|---|---|---|---|---|
| none | 44,905 (12,203) | 147,511 | 274 | reference |
| vntol 1e-5, abstol 1e-10 | 44,607 (12,138) | 140,672 | 267 | 46 bits equal, edges within 1 ps |
| trtol 0.7 | 39,446 (10,659) | 133,300 | 233 | bits part at clock 22 |
| maximum step 100 ns | 44,349 (12,231) | 147,182 | 269 | 46 bits equal, edges within 1 ps |

Looser Newton tolerances and a longer maximum step save 2 to 3 % each, and trtol 0.7 saves 15 % but no longer converges. None of them is used. A run spends about 3.3 Newton iterations a time point, and 27 % of its time points are rejected by the truncation error test at the clock edges. ngspice has no option that limits the growth of the step there.

## Circuit and bench changes

The options alone could not reach 20 CPU minutes a run, so the cut came from the circuit. Each attempt is listed with the run that measured it. ngspice's own "Total analysis time" is elapsed time, not CPU time (a deck sharing one core with another process read 15.6 s of analysis time against 7.7 s of CPU), so the figures of this note that came from it read high on a busy machine. The decks now print their ngspice process's CPU time from /proc (benches/simulator_cpu.py), which the sign-off's summary at the end of `.ci/run` lists.

| Change | Run | Time points (accepted + rejected) | Newton iterations | Time | Convergence comparison | Kept |
|---|---|---|---|---|---|---|
| none: kit-cell clkgen and comparator, trtol 0.5 | modulator, tt, 27 C, 425 clocks, commit 48956d0 | 308,849 + 112,240 | 1,364,710 | 850 s of analysis time on a shared machine | held (trtol 0.25 against 0.5) | reference |
| clkgen of the project's own transistors, 64 in place of 134 | 100-clock modulator runs at tt, 27, -40 and 85 C, started together with the kit-cell design | 9 to 11 % fewer | 10 to 12 % fewer | 24 to 25 % less analysis time | not run alone | yes |
| the comparator's own six-NAND flip-flop and driver inverters, 85 device instances to 67, at trtol 1 | ends, fast_hot, mu = 0.85, 425 clocks | 281,250 + 96,880 became 218,082 + 74,442 | 1,225,883 became 1,028,571 | 592 s became 472 s of analysis time | same bits as trtol 0.5, D edges within 3.4 ps after the first | yes |
| both, trtol 1, latches set by `.ic` (final) | modulator, tt, 27 C, CI run of commit 89b7f13 | 218,626 + 79,480 | 999,195 | 428 CPU s of the ngspice process (7.1 CPU minutes) | held at tt, -40 C and at fast_hot, D edges within 6 ps (doc/convergence.md) | yes |
| int1 core extracted with its parallel units merged, 66 transistors in place of 112 | int1_loop, slow_cold | | | about 4 % of a run expected | not run: the loop bench's operating point fell into int1's second DC state (int1_extraction_merge.md) | no |
| a zero-current source with an edge just before each CLKR edge | | | | | not run, because the flip-flop held at trtol 1 without it | no |

The locked rows now judge the modulator at tt and 27 C once (row function), so the sign-off simulates the converter eleven times in place of twelve.

## Where it stands

In the CI run of commit 89b7f13 every converter run took 5.9 to 7.6 CPU minutes of its ngspice process (benches/simulator_cpu.py), with eight simulations sharing eight cores, and `make` ran the modulator at tt and 27 C in 6.8 CPU minutes on a fresh clone. The eleven converter runs took 73.8 of the 102.6 CPU minutes of the sign-off runs, and `.ci/run` ended in 19.5 minutes. The tables above were taken on the kit-cell circuit at trtol 0.5 and are kept as the record of where the time went before the cut. The earlier CI runs' figures (26 to 53 minutes a run) were ngspice's analysis times on busier machines, which are elapsed times.
