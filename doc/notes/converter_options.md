# Converter options that resolve every decision

The first converter decks ran with `chgtol=1e-13 xmu=0.45` and the default trtol. A long implicit step then held the StrongARM and the retiming flip-flop's master latch near their balance points, so decisions came up to 77 ns late and the flip-flop missed captures. The bitstream changed with every change of tolerance, and the function figures were partly the simulator's.

## What a loose step does to the flip-flop

Saving the inner nodes of the retiming dfxbp_1 in two 12-clock runs at tt and -40 C showed a second fault, besides the held latch. With trtol 2 the solver took a 0.45 ns step across the start of the CLKR edge, and within that one step the slave latch and Q flipped while the flip-flop's internal clock had not yet moved. D then fell about 2 ns before CLKR had risen. With trtol 1 the same edge was taken in steps of about 10 ps, the slave followed the internal clock, and D fell 0.4 ns after its rising counterpart, as the flip-flop's own delays give.

## Options tried

Every run below is the modulator deck at tt and -40 C with the replica bridges taken out, 40 clocks, from the same netlists. The reference is the run with chgtol 5e-16 and trtol 0.5. CPU times were taken while other simulations shared the machine (five to eight busy cores), so they compare only roughly.

| Options (all with klu) | Time points | CPU (s) | Bits equal to the reference | Largest D edge shift (ns) | Result |
|---|---|---|---|---|---|
| chgtol 1e-15, trtol 2, xmu 0.45 | 13,567 | 118 | 31 of 41 | 1.85 | falling D edges early |
| chgtol 1e-15, trtol 1.5, xmu 0.45 | 15,781 | 90 | 33 | 2.0 | falling D edges early |
| chgtol 1e-14, trtol 1, xmu 0.45 | 10,035 | 90 | 32 | 2.1 | one decision 2 us late |
| chgtol 1e-15, trtol 1, xmu 0.45, reltol 2e-3 | 13,591 | 110 | 31 | 1.85 | falling D edges early |
| chgtol 1e-15, trtol 1, xmu 0.4 | 18,952 | 130 | 31 | 0.97 | not converged |
| chgtol 1e-15, trtol 1 (no xmu) | 19,432 | 108 | 41 | 0.49 | not converged |
| chgtol 1e-15, trtol 1, xmu 0.45, maximum step 200 ns | 18,399 | 102 | | | D glitched at 61 us |
| chgtol 1e-15, trtol 1, xmu 0.45, device bypass | | | | | D held at mid-supply for 1 ns (30 clocks) |
| **chgtol 1e-15, trtol 1, xmu 0.45** | 19,392 | 141 | 41 of 41 | 0.014 | converged |
| chgtol 5e-16, trtol 1, xmu 0.45 | 22,591 | 161 | 41 | 0.016 | converged |
| chgtol 5e-16, trtol 0.5, xmu 0.45 | 28,927 | 175 | reference | | |

These 40-clock runs at tt and -40 C pointed to `chgtol=1e-15 trtol=1 xmu=0.45`. Whole runs then showed that it still steps over the flip-flop now and then. In the ends run at fast_hot and mu = 0.85 (425 clocks, extracted int1 core) D fell for 1.4 ns and came back in 4 clocks in which it should have stayed high, always 15.4 ns after CLK rose, as CLKR began to rise. Saving the flip-flop's nodes in an 89-clock run of the same deck showed the slave latch flipping within one 0.26 ns step while the flip-flop's internal clock had not moved, and the slave taking its right value back once CLKR switched it. The same 89 clocks with chgtol 5e-16 and trtol 0.5 gave no glitch and the same 89 bits. The sampling at CLK falling does not see such a glitch, so the bitstream post script counts clocks in which D crosses mid-supply more than once (dac_glitches) beside the retiming misses.

The converter decks therefore used `chgtol=5e-16 trtol=0.5 xmu=0.45 klu` with a 50 ns maximum step, about 1.4 times the time points of trtol 1.

## trtol 1 with the comparator's own flip-flop

The comparator now retimes in a six-NAND flip-flop of its own devices (comparator_retiming_flip_flop.md). With it, the ends run at fast_hot and mu = 0.85 at trtol 1 gave every bit of the run at trtol 0.5, and every D edge after the first within 3.4 ps of it. The modulator runs at tt, 27, -40 and 85 C at trtol 1 had no retiming miss and no D glitch. The decks therefore use `chgtol=5e-16 trtol=1 xmu=0.45 klu` (benches/converter_options.inc), proven as below.

## The whole-run proof

`make convergence` runs the modulator bench at tt, -40 C and at fast_hot with these options against the same deck with chgtol 2.5e-16 and trtol 0.5, 425 clocks each, and compares the first 30 bits, the D edge times in those clocks (within 0.1 ns) and the sinc2 average of the last 400 clocks (within 2e-4). Its table is doc/convergence.md. On the final circuit (the comparator's own flip-flop, clkgen of its own transistors, extracted int1 core) both points converged: the D edges moved by 6 ps at tt and 5 ps at fast_hot, the bits agreed for 40 and for all 426 clocks, the averages were equal (0.46468 and 0.54460), and no run had a retiming miss or a D glitch. The two runs of a point took 16 and 15 CPU minutes together. The first comparison at trtol 1 failed at tt and -40 C on a single D edge, the one at the first CLK edge before EN, where the flip-flop's output latch left its metastable operating point 0.45 ns apart in the two runs. The decks now set that latch by `.ic`, and the comparison was run again on them. The proof at trtol 0.5 with the kit flip-flop had moved the D edges by 3.1 and 3.4 ps, with 75 and 67 CPU minutes a point.

The first run of the comparison read a shift of 0.28 ns at tt and 0.23 ns at fast_hot, common to rising and falling edges, and blamed the CLKR ramp. The cause was the comparison itself. signoff starts ngspice with a start-up file of its own (for SKY130 `set ngbehavior=hsa`, in the spice folder of its output, passed as SPICE_USERINIT_DIR), and the halved deck was run by plain ngspice without it. Runs of 12, 40 and 100 clocks of the same deck without the file gave D 21.716 ns after CLK, and the 12-clock run with halved tolerances 21.713 ns, against 21.437 ns in signoff's run with the file. benches/convergence.py now starts the halved deck with signoff's start-up file and fails if there is none.

Device bypass skips a transistor's evaluation while its voltages barely move, which cut the CPU time by a fifth, but it left D at 0.9 V for a nanosecond within 30 clocks, so it is not used. A larger maximum step saves little, because most time points are taken at the clock edges (doc/notes/converter_cpu_time.md).
