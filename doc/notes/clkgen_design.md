# Clock generation

The clock generator is drawn from the project's own transistors (nfet_01v8 and pfet_01v8_hvt, every device with its junction areas) and two kinds of kit devices for its delays: sky130_fd_pr__res_high_po resistors and sky130_fd_pr__cap_mim_m3_1 capacitors. It has 64 transistors. CLK enters one inverter, and its output ckb is the only free-running clock node inside the cell. Every latch and every gate takes its clock from ckb alone.

## Synchroniser

EN is taken into two flip-flops on CLK, each a master and a slave, so that EN low clears ENA at once and EN rising releases it on the second CLK rising edge. Each of the four latches is one static complex gate and a keeper inverter (8 transistors). A master is set through NMOS devices on ckb while CLK is low, a slave through PMOS devices on ckb while CLK is high, so the same node opens one and closes the other, and no second clock phase is needed. Each latch is set only by the one before it and is cleared whenever the one before it is clear, and the first master is cleared by EN itself:

| Latch | Output | Set | Holds | Cleared |
|---|---|---|---|---|
| first master | m1 | EN high, CLK low | CLK high | EN low |
| first slave | q1 | m1 set, CLK high | CLK low | m1 clear |
| second master | m2 | q1 set, CLK low | CLK high | q1 clear |
| second slave | ENA | m2 set, CLK high | CLK low | m2 clear |

The data of the synchroniser is EN itself, so no latch ever has to take a 0 while EN is high, and set and clear are all that each latch needs. With EN low every latch is driven to its clear state by a plain static path that its keeper does not oppose. The chain clears ENA within four gate delays from any state, and an operating point with EN low has one solution, with every latch clear. No latch regenerates from near its balance point, so none can be left undecided after EN falls. ENAB is the keeper inverter of the last slave, sized as the inv_1 that drove the bridge header's 0.3 pF before.

## Clock gates

The analog clocks are gated from ENA without a runt pulse when ENA rises:

- CLKC is CLK gated by en1, a fifth latch of the same kind that takes ENA while CLK is low and is cleared by ENA low. CLKC is the NOR of ckb and en1's complement, so it can start only on a whole CLK pulse, one clock after ENA.
- The complement of CLK needs no latch. ENA can rise only while CLK is high (its slave is set through ckb low), when the gated complement is low anyway, so PH2B is the NAND of ckb, ENA and the delayed PH1B. The gclkb node of the kit-cell design no longer exists.

EN low clears ENA, which ends a PH2 pulse at once, and then en1, which ends a CLKC, CLKR or PH1 pulse that is high at that moment, as the and2_1 gates of the kit-cell design did. With EN low PH1, PH2, CLKC and CLKR are low and PH1B, PH2B and ENAB are high whatever CLK does, running, stopped high or stopped low.

## Phases and CLKR

PH1B is the NAND of CLKC and a delayed copy of PH2B, and PH2B the NAND of ckb, ENA and a delayed copy of PH1B. Each delayed copy is the complement through a high_po resistor into a 102 fF MIM capacitor (7 um by 7 um), so a phase can begin only once the other phase's complement has been high for the delay. The resistor from PH1B is 47 kohm (0.35 um by 46 um, 4.8 ns) and the one from PH2B 39 kohm (0.35 um by 38 um, 4.0 ns), because the NAND3 that pulls PH2B low is quicker into its 0.2 pF than the NAND2 that pulls PH1B low, and both gaps must be at least those of the kit-cell design. PH1 and PH2 are driven by inverters from PH1B and PH2B. The NANDs and inverters have the widths of the nand2_1 and inv_2 cells that drove the chopper gates before, and the NAND3 has three 1 um NMOS devices in series, about the resistance of nand2_1's two of 0.65 um. Estimated wire loads sit on ckb (5 fF), on en1's complement (2 fF) and on three synchroniser nodes (1 fF each), and the readout (cells/readout.spice) carries those of the phase lines.

CLKR is CLKC through an RC low-pass and a buffer. CLKC drives a 161 kohm high_po (0.35 um by 161 um) into a 206 fF MIM capacitor (10 um by 10 um) to VSS, a time constant of 33 ns. The buffer's first stage has the widths of buf_1's (0.52 um NMOS, 0.79 um PMOS), which keeps the crowbar current during the slow RC edge low and sets the threshold, and its second stage is smaller (0.42 um and 0.64 um), because every femtofarad on the node between the stages delays CLKR at slow_cold, where the first stage crosses its threshold with little current (doc/notes/clkgen_transistor_redraw.md). The high_po body is a plain resistor whose small coefficient (+0.5e-3/K) ngspice keeps, unlike xhigh_po, whose behavioural body also voided converter runs while gmin stepping looked for the operating point with EN low.

Because PH1 and PH2 are driven from their complements, each lags its complement by one inverter delay, so the PMOS chopper switches of a phase turn off and on before its NMOS switches. The break-before-make column in the results is measured from the later of the two turn-off edges of one phase to the earlier of the two turn-on edges of the other.

| Devices | Function | Transistors |
|---|---|---|
| MCKN, MCKP | inverter, CLK to ckb | 2 |
| MS1*, MQ1*, MS2*, MEN* | synchroniser latches, ENAB with the last | 4 x 8 |
| MG1* | en1, the gate on CLK | 8 |
| MCCN, MCEN, MCEP, MCCP | CLKC, NOR2 | 4 |
| MA1*, MD1* | PH1B NAND2 and PH1 inverter | 6 |
| MA2*, MD2* | PH2B NAND3 and PH2 inverter | 8 |
| MR1*, MR2* | CLKR buffer | 4 |
| RDLY, RGAP1, RGAP2 | res_high_po | |
| CDLY, CGAP1, CGAP2 | cap_mim_m3_1 | |
| Total | | 64 |

The kit-cell design before it had 134 transistors in two inv_1 cells for the clock, two dfrtp_1 synchroniser flip-flops, two dlclkp_1 clock gates followed by two and2_1 gates, two nand2_1 and two inv_2 for the phases, an inv_1 for ENAB and a buf_1 for CLKR, with 36 kohm in each gap resistor. The one before that used 82 clkdlybuf4s50_1 cells for the delays and had 833 transistors.

## Results

The testbench is benches/clkgen.sp, a transient of the clkgen schematic alone. CLK is a 500 kHz pulse with 2 ns edges behind 1 kohm that rises at 0 and every 2 us, and EN has 2 ns edges behind 1 kohm. The loads are 0.2 pF on each of PH1, PH1B, PH2 and PH2B, 50 fF on CLKC, 5 fF on CLKR, 10 fF on ENA and 0.3 pF on ENAB. The deck uses the converter's options (benches/converter_options.inc). Its parameter `sequence` selects one of four EN sequences:

| Sequence | EN rises (us) | EN falls (us) | CLK | EN rises again (us) |
|---|---|---|---|---|
| 1 | 5.37 (CLK low) | 13.3 (CLK low) | running | 16.71 (CLK high) |
| 2 | 0.37 (CLK high) | 12.4 (CLK high) | running | 15.03 (CLK low) |
| 3 | 0.37 | 10.4 | stopped high from 10 us | |
| 4 | 0.37 | 11.4 | stopped low from 11 us | |

The deck fails unless ENA rises within 5 ns after the second CLK rising edge after each EN rise and falls within 2 ns of each EN fall, PH1 and PH2 are never both above 10 % of VDD, every clock crosses 10, 50 and 90 % of VDD equally often (a runt crosses fewer), every pulse of PH1, PH2, CLKC and CLKR and every low pulse of PH1B and PH2B is at least 975 ns wide unless EN ended it, and every analog clock, ENA and ENAB stay within 10 % of their off level from 100 ns after EN falls while EN is low. Gaps and delays are taken at VDD/2 in the clock that starts at 8 us (sequence 2) or 10 us (sequence 1), and power is the average supply power from 6 to 12 us of sequence 2, which includes charging the 0.8 pF of phase loads.

The deck runs under signoff through a configuration that includes signoff/sorbit.toml (or benches/crossings.toml for the crossing corners) and adds the bench:

    [[bench]]
    name = "clkgen"
    deck = "benches/clkgen.sp"

and `signoff sim CONFIG clkgen --corner CORNER --at sequence=1,2,3,4`. The runs below are schematic figures, in /work/runs/clkgen/final_CORNER (this design) and /work/runs/clkgen/final_kit_CORNER (the kit-cell design at commit 48956d0, same deck). Sequences 1 and 2 give the same gaps and delays within 0.01 ns.

| Corner | Design | Gap PH1 fall to PH2 rise (ns) | Gap PH2 fall to PH1 rise (ns) | Break before make (ns) | CLKC after CLK (ns) | CLKR after CLK (ns) | CLKR fall after CLK fall (ns) | PHx lag behind PHxB (ns) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | own transistors | 7.50 | 7.64 | 5.49 | 0.70 | 22.2 | 29.2 | 1.14 to 2.16 | 2.25 |
| tt, 1.8 V, 27 C | kit cells | 7.13 | 7.16 | 5.12 | 0.75 | 22.1 | 29.1 | 1.08 to 2.02 | 2.29 |
| slow_cold, 1.62 V, -40 C | own transistors | 11.22 | 11.54 | 7.52 | 1.35 | 30.5 | 43.9 | 2.27 to 4.03 | 1.82 |
| slow_cold, 1.62 V, -40 C | kit cells | 10.74 | 10.84 | 6.94 | 1.42 | 30.2 | 43.5 | 2.24 to 3.85 | 1.85 |
| fast_hot, 1.98 V, 85 C | own transistors | 5.43 | 5.49 | 4.06 | 0.47 | 17.6 | 22.6 | 0.76 to 1.42 | 3.33 |
| fast_hot, 1.98 V, 85 C | kit cells | 5.12 | 5.14 | 3.80 | 0.56 | 17.6 | 22.5 | 0.69 to 1.32 | 3.41 |
| ss, 1.98 V, -40 C | own transistors | 7.11 | 7.35 | 5.09 | 0.71 | 20.2 | 29.3 | 1.08 to 2.22 | 2.64 |
| ss, 1.98 V, -40 C | kit cells | 6.83 | 6.86 | 4.75 | 0.77 | 20.1 | 29.1 | 1.05 to 2.09 | 2.68 |
| ff, 1.62 V, 85 C | own transistors | 7.99 | 7.93 | 5.88 | 0.72 | 25.1 | 28.9 | 1.23 to 2.05 | 1.97 |
| ff, 1.62 V, 85 C | kit cells | 7.43 | 7.47 | 5.52 | 0.80 | 25.0 | 28.9 | 1.13 to 1.92 | 2.01 |
| ss, 1.8 V, 27 C, res and cap low | own transistors | 6.98 | 7.39 | 4.54 | 0.85 | 16.9 | 22.3 | 1.42 to 2.67 | 2.09 |
| ss, 1.8 V, 27 C, res and cap low | kit cells | 6.86 | 6.93 | 4.35 | 0.94 | 16.8 | 22.2 | 1.40 to 2.54 | 2.12 |
| ff, 1.8 V, 27 C, res and cap high | own transistors | 8.27 | 8.14 | 6.32 | 0.58 | 29.0 | 37.6 | 0.92 to 1.82 | 2.61 |
| ff, 1.8 V, 27 C, res and cap high | kit cells | 7.60 | 7.62 | 5.91 | 0.65 | 28.9 | 37.6 | 0.84 to 1.70 | 2.66 |

At every corner and in every sequence PH1 and PH2 were never both above 10 % of VDD, no clock had a runt, and every whole pulse was at least 987.7 ns wide (988.1 ns in the kit-cell design). ENA rose 0.32 to 0.94 ns after the second CLK rising edge after each EN rise (0.34 to 0.93 ns before) and fell 0.40 to 1.12 ns after each EN fall (0.42 to 0.98 ns before). When EN fell with CLK low (sequence 1), it ended the PH2 pulse that was high, and when EN fell with CLK high (sequence 2), it ended the PH1, CLKC and CLKR pulses, with no pulse after either, as in the kit-cell design. With CLK stopped high (sequence 3) or low (sequence 4) after EN fell, and with CLK running after EN fell (sequences 1 and 2), PH1, PH2, CLKC, CLKR and ENA stayed below 9.1 mV and PH1B, PH2B and ENAB within 5.2 mV of VDD.

EN was also stepped across both CLK edges, with CLK edges of 2 ns and of 5 ns, at tt, slow_cold and fast_hot, in a copy of the deck that takes the EN times and the CLK edge time as parameters and lets ENA come one clock later (/work/runs/clkgen/sw_final_CORNER and sw_final_CORNER_off, deck /work/runs/clkgen/cfg/sweep.sp). In sequence 1, EN rose at 20 times from 10 ns before to 5 ns after the falling edge at 5 us and the rising edge at 6 us, and fell at 16 times from 3 ns before to 10 ns after the edges at 13 and 14 us. ENA was released on the second CLK rising edge after EN, or one clock later when EN began to rise within 1 ns before CLK crossed VDD/2, and no clock had a runt or an overlap when EN rose. EN falling within 10 ns after a CLK edge cut the pulse that had just begun into a runt at 3 to 6 of the 32 steps of each corner, because EN low clears ENA at once. The kit-cell design did the same at 5 of the 32 steps at tt (/work/runs/clkgen/sw_kit_tt and sw_kit_tt_off).

With the deck's options left at ngspice's defaults, the kit-cell design never released ENA in sequence 1 at slow_cold and released it one clock late in sequence 2, because the dfrtp_1 of the second stage missed its captures (the solver held its master latch near balance, as in doc/notes/converter_sim_time.md), while this design released ENA on the second edge (/work/runs/clkgen/plain_base_tree and plain_wt_clkgen). The deck therefore includes the converter's options.

## Simulation cost

A 20 us transient of clkgen alone at tt (sequence 2 of the deck above with a 20 us stop) was timed with the `rusage all` report of ngspice. Node transitions were counted in a separate 10 us run at tt that saved every node, as the VDD/2 crossings of the outputs and of every node inside clkgen over the two clocks from 6 us to 10 us.

| Clock generator | Transistors | Circuit equations | Accepted time points | Transient analysis time (s) | Node transitions per clock |
|---|---|---|---|---|---|
| Kit cells (commit 48956d0) | 134 | 734 | 22,647 | 7.2 | 72.5 |
| Own transistors | 64 | 369 | 22,142 | 3.3 | 34 |

## Rows of the converter's benches

The short benches that use clkgen were run on this design (/work/runs/clkgen/short_new9, offset with 30 samples in /work/runs/clkgen/offset30) and on commit 48956d0 (/work/runs/clkgen/short_base, /work/runs/clkgen/offset30_kit), each with `signoff sim signoff/sorbit.toml BENCH --corner CORNER -j 1`, the int1 core extracted where the bench holds it and every other block from its schematic.

| Row (bench, corner) | Limit | Kit cells | Own transistors |
|---|---|---|---|
| startup (tt) | at most 50 us | 4.43268 | 4.43386 |
| enable_off_current (power_down, tt) | at most 1 uA | 0.204 | 0.203 |
| power (tt) | at most 250 uW | 122.934 | 122.932 |
| comparator_timing (slow_cold) | at most 25 ps | 1.06 | 0.76 |
| int1_chopped_gain (int1_gain, tt) | at least 70 dB | 82.00 | 82.21 |
| offset (tt, 3 samples / 30 samples) | at most 50 uV | 11.8 / 20.9 | 4.6 / 15.8 |
| offset_duty (tt, 3 samples / 30 samples) | at most 50 uV | 16.3 / 49.1 | 22.1 / 37.1 |

The startup bench takes the settling time on the simulator's own time points, which lie up to 20 ns apart, so the 1.2 ns between the two designs is below its resolution. With CLK running and EN low the converter drew 0.158 uA against 0.172 uA before. The offset samples are not the same dies in the two designs. The mismatch draws follow the order of the devices in the netlist, and the offset bench places clkgen ahead of int1, so a change in clkgen's transistor count gives int1 other draws. One dummy transistor added to the kit-cell clkgen moved the three samples at 50 % duty from 8.0, -11.8 and -9.8 uV to -4.0, 4.9 and 5.5 uV. The 30-sample runs compare the two designs as the sign-off does.

## In the converter

The modulator bench at tt (`signoff sim signoff/sorbit.toml modulator --corner tt -j 1 `, 425 clocks, the int1 core extracted and every other block from its schematic) gave these figures, at trtol 0.5 with the kit's dfxbp_1 in the comparator. The kit-cell row is the tt run of the same command on commit 48956d0, which shared the machine with more jobs. ngspice's analysis time is elapsed time, not CPU time, so it reads high on a busy machine and compares only roughly.

| Run | Average | Ideal | Error | Retiming misses | D glitches | ngspice analysis time (s) | Time points | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| 27 C | 0.505775 | 0.505771 | 3.6e-06 | 0 | 0 | 478 | 382,973 | 1,219,830 |
| -40 C | 0.464675 | 0.464635 | 4.0e-05 | 0 | 0 | 509 | 399,943 | 1,286,161 |
| 85 C | 0.541800 | 0.541742 | 5.8e-05 | 0 | 0 | 476 | 373,495 | 1,186,943 |
| 27 C, kit cells | 0.505800 | 0.505771 | 2.9e-05 | 0 | 0 | 850 | 421,089 | 1,366,426 |

The three runs took 1,471 CPU seconds together, as benches/cpu_time.py counts them. 100-clock runs of both designs started together took 24 to 25 % less analysis time and 9 to 11 % fewer time points with this design (doc/notes/converter_cpu_time.md). Those runs are too short for the bitstream post script, which needs 400 clocks, so their retiming misses and D glitches were counted over the last 90 clocks with the same functions of benches/bitstream.py. There were none in either design.
