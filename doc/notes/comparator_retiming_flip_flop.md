# comparator: retiming flip-flop of its own transistors

The comparator retimes the SR latch's Q on CLKR in a six-NAND positive-edge flip-flop drawn from nfet_01v8 and pfet_01v8 devices, in place of the kit's dfxbp_1. It has no internal clock buffer, and CLKR drives every gate that can move the output.

| Gate | Inputs, n stack from the output down | Output |
|---|---|---|
| DIN | DINB, SETB | copy of Q while CLKR is low |
| DINB | Q, RESETB | complement of Q while CLKR is low |
| SETB | DIN, CLKR | falls on CLKR rising when Q is high |
| RESETB | DINB, SETB, CLKR | falls on CLKR rising when Q is low |
| DQ | SETB, DQB | output latch |
| DQB | RESETB, DQ | output latch |

While CLKR is low its PMOS devices hold SETB and RESETB high, and the output latch keeps its state. When CLKR rises, one of SETB and RESETB falls and sets DQ and DQB. RESETB takes SETB as an input, so the two cannot both fall. While CLKR stays high the low one holds itself through DIN or DINB, so a change of Q is not passed on until the next rising edge. Because DQ and DQB are the two nodes of one cross-coupled pair, D and DB stay complementary even when Q is undecided at the edge. A scratch transient of the flip-flop with its drivers, Q held by a source at 0.6 to 1.2 V and CLKR pulsed twice, gave complementary D and DB after every edge at tt, slow_cold and fast_hot.

The CLKR device sits at the foot of each NMOS stack, with its source at VSS, so it turns on at its own threshold. The two PMOS devices that hold DQ and DQB are 1 um long, for the reason given below. Setting the latch is not slowed by them, because SETB's or RESETB's own PMOS raises one side and a 0.15 um NMOS pulls the other side down.

Each of DQ and DQB drives a first inverter (1/0.15 hvt PMOS, 0.65/0.15 NMOS) and an output inverter (4/0.15 hvt PMOS and 2.6/0.15 NMOS, four fingers each), which are the sizes of buf_4, so the DAC switches see the same drive as before. The first inverter on the DQ side also drives the BS inverter (the sizes of buf_1's output stage), and the one on the DQB side drives an equal inverter on BSB, so the D and DB paths carry the same load.

| Part | Before | Now |
|---|---|---|
| Retiming | dfxbp_1, 28 devices | six NAND gates, 26 devices |
| DAC drivers | two buf_4, 20 devices | four inverters, 8 devices |
| BS and its matching load | two buf_1, 8 devices | two inverters, 4 devices |
| Whole comparator | 85 device instances | 67 device instances |

## The output latch flipped within one solver step

The first cut had CLKR at the top of the SETB and RESETB stacks and 0.15 um devices in the output latch. In the ends run at fast_hot and mu = 0.85 with trtol 1 (425 clocks, int1 core extracted) it had no retiming miss and no D glitch, but D came 0.80 to 0.90 ns early in two clocks, both with standard-Vt PMOS in the drivers (run ends_fh_085_trtol1_svt) and with the final hvt drivers (run ends_fh_085_trtol1_v0). A rerun of the first deck that saved the flip-flop's nodes (run diag_t1) showed DQ and DQB trading levels within one 0.26 ns step that followed a 1.0 ns step, while CLKR was still at 0.04 to 0.09 V and SETB and RESETB were still high. So a flip-flop with no internal clock buffer was not enough. With a step that long, the step's implicit equations have a second solution in which the latch has flipped, because the latch devices can swing the node capacitance across the supply within one step, and Newton found that solution as CLKR began to move. The flip always went to the new value, which is why neither check saw it. With CLKR at the top, the node below it had also been pulled to -0.18 V when DINB fell, so the CLKR device conducted about 0.2 V early.

The cause was narrowed down in scratch runs of clkgen, the comparator and the bridge's DAC switches at fast_hot, 400 clocks with the converter options at trtol 1, from the schematic netlists. The table counts the clocks in which DQ crossed mid-supply before CLKR did, out of the clocks in which D changed. The input patterns were 10 mV of alternating sign each clock, a PRBS7 of +-10 mV, the same PRBS7 with amplitudes spread from 50 uV to 100 mV, and a 20 mV sine at 68.3 kHz.

| Output latch | Alternating | PRBS7 | PRBS7, spread amplitudes | Sine |
|---|---|---|---|---|
| First cut | 157 of 394 | 46 of 198 | | 18 of 107 |
| CLKR at the foot | 0 of 394 | 0 of 198 | 9 of 198 | 3 of 107 |
| CLKR at the foot, 1 um hold PMOS (final) | 0 of 394 | | 0 of 198 | 0 of 107 |

The final circuit also had no early flip with the spread amplitudes at tt and at slow_cold. With trtol 0.5 the first cut had none with the alternating input. The table is read as follows. A 1 um hold PMOS limits the current that can lift the low node within one step, so the flipped solution needs more current than it gives in steps of the length that the solver takes at the CLKR edge.

## Results

The comparator_timing bench (`signoff sim signoff/sorbit.toml comparator_timing --corner CORNER -j 1`, schematic) was run before, on commit 48956d0 (runs ct_sc_base, ct_tt_base and ct_fast_hot_base), and after, on commit 053cafa (runs ct_slow_cold_final, ct_tt_final and ct_fast_hot_final).

| Corner | D spread before (ps) | D spread now (ps) | Tolerance shift now (ps) | D rise after fall, before and now (ps) |
|---|---|---|---|---|
| slow_cold | 1.06 | 0.96 | 1.13 | 542, 367 |
| tt | 0.34 | 0.32 | 0.20 | 322, 226 |
| fast_hot | 0.27 | 0.25 | 0.09 | 282, 223 |

With the planted fault tests/faults/circuit_d_from_latch.patch applied to a copy, the spread at slow_cold is 349.6 ps (run fault_ct_slow_cold_final), so row comparator_timing still fails.

The ends run at fast_hot and mu = 0.85 (`signoff sim signoff/sorbit.toml ends --corner fast_hot --at mu=0.85 -j 1`, 425 clocks, int1 core extracted, every other block from its schematic) was run before and after at trtol 0.5, and after at trtol 1 with chgtol 5e-16, xmu 0.45 and KLU kept. The unchanged circuit was run at trtol 1 too.

| Run | Circuit | trtol | Accepted points | Rejected points | Newton iterations | Analysis time (s) | Retiming misses | D glitches | Error |
|---|---|---|---|---|---|---|---|---|---|
| ends_fh_085_base_trtol05_b | before | 0.5 | 281,250 | 96,880 | 1,225,883 | 592 | 0 | 0 | 3.9e-5 |
| ends_fh_085_trtol05 | now | 0.5 | 279,409 | 97,783 | 1,211,764 | 565 | 0 | 0 | 8.6e-5 |
| ends_fh_085_trtol1 | now | 1 | 218,082 | 74,442 | 1,028,571 | 472 | 0 | 0 | 8.6e-5 |
| ends_fh_085_base_trtol1 | before | 1 | 214,799 | 71,573 | 999,412 | 494 | 0 | 0 | 1.9e-4 |

The analysis time is ngspice's own total, which is elapsed time, not CPU time. The first two runs ran side by side, the others at other times, and other simulations shared the machine throughout, so the times compare only roughly. The counts of points and iterations do not depend on the load.

The unchanged circuit at trtol 1 had no glitch in this run, but 53 of its 62 falling D edges after clock 25 came 0.6 to 0.86 ns early, and its bits parted from those of trtol 0.5 at clock 78 (66 of 426 differ).

The modulator bench at tt with trtol 1 (`signoff sim signoff/sorbit.toml modulator --corner tt -j 1`, run mod_tt_trtol1, 425 clocks, the bridge and every block but the extracted int1 core from their schematics) gave these figures. The unchanged circuit at trtol 0.5 is run base_mod_tt at 27 C.

| Temperature | Circuit, trtol | Error | Retiming misses | D glitches | Accepted points | Rejected points | Newton iterations | Analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| 27 C | before, 0.5 | 2.9e-5 | 0 | 0 | 308,849 | 112,240 | 1,366,426 | 850 |
| 27 C | now, 1 | 2.1e-5 | 0 | 0 | 237,143 | 85,757 | 1,109,813 | 524 |
| -40 C | now, 1 | 4.0e-5 | 0 | 0 | 250,803 | 90,903 | 1,224,993 | 568 |
| 85 C | now, 1 | 8.1e-6 | 0 | 0 | 235,584 | 87,341 | 1,112,886 | 519 |

In each of these runs, after clock 25, every rising D edge came within 7 ps of the median delay of the rising edges after CLK, and every falling edge within 7 ps of theirs.

At trtol 1 the new circuit gave the same 426 bits as at trtol 0.5, and every D edge but the first moved by at most 3.4 ps. The first one (0.17 ns) is at the first CLK edge, before enable, where the output latch leaves the balance point at which the operating point leaves it. The operating point puts DQ and DQB at that point (0.70 V at fast_hot) when nothing else breaks the symmetry, so D and DB are both low until the first CLK edge, with EN low and the bridge's header off. At tt and -40 C that first edge moved by 0.45 ns when the tolerances were halved, which failed the convergence comparison, so the modulator and ends decks now give the output latch a state by `.ic`, as they do the SR latch.
