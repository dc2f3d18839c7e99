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

Two more cuts were tried and dropped. A maximum step of 200 ns instead of 50 ns glitched D in a 40-clock run, and device bypass held D at mid-supply for a nanosecond, and neither saved more than a fifth.

## Where it stands

With trtol 1 one modulator run of 425 clocks at tt and 27 C took about 20 CPU minutes. The options that the decks use now (chgtol 5e-16, trtol 0.5, converter_options.md) take about 1.4 times the time points, and in the CI run of commit f382e85 each converter run took 35 to 42 CPU minutes (ngspice process times, sampled while twelve simulations shared eight cores), against the 10 CPU minutes of the plan. A sign-off run simulates the converter twelve times: the modulator at tt for -40, 27 and 85 C, at the three corners for the agreement row (the tt run at 27 C twice, because signoff keeps a row with a temperature apart from one without), and the ends bench at two values of mu at three corners. Both stand in `signoff/pending`.
