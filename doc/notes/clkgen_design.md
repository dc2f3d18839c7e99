# Clock generation

The clock generator is built from sky130_fd_sc_hd cells, with two kinds of kit devices for its delays: sky130_fd_pr__res_high_po resistors and sky130_fd_pr__cap_mim_m3_1 capacitors. CLK enters through two inv_1 cells in series, the first giving the inverted clock and the second the buffered clock. EN is taken into two dfrtp_1 flip-flops clocked by the buffered CLK, with EN also on their reset pins, so the enable is released synchronously on a CLK rising edge and removed at once when EN falls. ENA is the Q output of the second flip-flop, and ENAB its complement through an inv_1 that also drives the bridge header gate.

Two dlclkp_1 clock gates release the analog clocks, one on CLK and one on its complement. Each latches the enable while its own clock is low, so a gated clock can only start on a whole pulse. A clock gate keeps its last state while its clock input is high, so each gate is followed by an and2_1 with ENA as its second input. The and2_1 after the gate on CLK drives CLKC, and the one after the gate on the inverted clock gives gclkb.

CLKR is CLKC through an RC low-pass and a buf_1. CLKC drives a 161 kohm high_po (0.35 um by 161 um) into a 206 fF MIM capacitor (10 um by 10 um) to VSS, so the time constant is 33 ns and the buf_1 switches about 22 ns after CLK rises at tt. The first stage of buf_1 is small (0.52 um NMOS, 0.79 um PMOS), which keeps the crowbar current during the slow RC edge low. The delays first used xhigh_po (1 um by 76 um and 1 um by 17 um). ngspice drops that body's temperature coefficient (about -2.5e-3/K), so the simulated delays were about 15 % off at the hot and cold corners, and its behavioural body, driven far out of range while gmin stepping looked for the operating point with EN low, voided converter runs with an ngspice error. The high_po body is a plain resistor whose small coefficient (+0.5e-3/K) ngspice keeps. The delay figures below were taken with the xhigh_po resistors, which had the same resistance at tt and 27 C.

PH1B and PH2B come from a cross-coupled pair of nand2_1 gates. PH1B is the NAND of CLKC and a delayed copy of PH2B, and PH2B the NAND of the gated inverted clock and a delayed copy of PH1B. Each delayed copy is the complement through a 36 kohm high_po (0.35 um by 35.3 um) into a 102 fF MIM capacitor (7 um by 7 um), a time constant of 3.7 ns. A phase can therefore begin only once the other phase's complement has been high for the RC delay. PH1 and PH2 are driven by inv_2 cells from PH1B and PH2B. About half of each gap comes from the RC and half from the nand2_1 edge into the 0.2 pF of chopper gates. With ENA low both and2_1 outputs are low whatever CLK does, so PH1, PH2, CLKC and CLKR are low and PH1B and PH2B are high. Note that EN falling now cuts a PH1, CLKC or CLKR pulse that is high at that moment.

Because PH1 and PH2 are driven from their complements, each lags its complement by one inv_2 delay (0.7 ns to 3.9 ns over the corners below). The PMOS chopper switches of a phase therefore turn off and on before its NMOS switches. The break-before-make column in the results is measured from the later of the two turn-off edges of one phase to the earlier of the two turn-on edges of the other.

| Instance | Cell or device | Transistors |
|---|---|---|
| XCKINV, XCKIN, XENAB | inv_1 | 3 x 2 |
| XSYNC1, XSYNC2 | dfrtp_1 | 2 x 28 |
| XGATE1, XGATE2 | dlclkp_1 | 2 x 20 |
| XANDC, XANDB | and2_1 | 2 x 6 |
| XNAND1, XNAND2 | nand2_1 | 2 x 4 |
| XPH1, XPH2 | inv_2 | 2 x 4 |
| XCLKR | buf_1 | 4 |
| RDLY, RGAP1, RGAP2 | res_high_po | |
| CDLY, CGAP1, CGAP2 | cap_mim_m3_1 | |
| Total | | 134 |

The previous clock generator used 82 clkdlybuf4s50_1 cells for the CLKR delay and the gaps and had 833 transistors.

## Results

Transient of the schematic netlist at 24 us, CLK of 500 kHz from an ideal pulse source with 2 ns edges behind 500 ohm, EN behind 500 ohm with 2 ns edges. Loads are 0.2 pF on each of PH1, PH1B, PH2 and PH2B, 50 fF on CLKC, the clock pin of a dfxtp_1 on CLKR, 10 fF on ENA and 0.3 pF on ENAB. Two EN sequences were run at every corner.

| Run | EN rises (us) | EN falls (us) | EN rises again (us) |
|---|---|---|---|
| a | 5.37 (CLK low) | 13.3 (CLK low) | 16.71 (CLK high) |
| b | 0.37 (CLK high) | 12.4 (CLK high) | 15.03 (CLK low) |

Times are taken at VDD/2 from the written waveform, whose time step is at most 2 ns, so edge times carry an interpolation error of a few hundred picoseconds. Power is the average supply current over 6 us to 12 us of run b, where the clocks run throughout, and includes charging the 0.8 pF of phase loads (1.3 uW at 1.8 V). The crossing corners use the slow_cold and fast_hot model libraries with the other supply.

| Corner | Gap PH1 fall to PH2 rise (ns) | Gap PH2 fall to PH1 rise (ns) | Break before make (ns) | CLKC after CLK (ns) | CLKR after CLK (ns) | PHx lag behind PHxB (ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7.28 | 7.37 | 5.29 | 0.80 | 22.6 | 1.02 to 2.08 | 2.31 |
| slow_cold, 1.62 V, -40 C | 11.48 | 11.39 | 7.46 | 1.37 | 31.7 | 2.04 to 3.93 | 1.86 |
| fast_hot, 1.98 V, 85 C | 5.10 | 5.06 | 3.68 | 0.66 | 16.3 | 0.68 to 1.38 | 3.48 |
| ss, 1.98 V, -40 C | 8.50 | 8.49 | 6.14 | 0.83 | 27.0 | 0.96 to 2.35 | 2.83 |
| ff, 1.62 V, 85 C | 6.32 | 6.26 | 4.36 | 0.83 | 18.4 | 1.10 to 1.90 | 1.89 |

The results below were taken before the and2_1 gates were added. With them, a 12 us transient of clkgen alone (CLK behind 1 kohm, the same phase loads, nothing on CLKR) gave gaps of 7.37 and 7.26 ns at tt, 11.46 and 11.40 ns at slow_cold and 5.11 and 5.07 ns at fast_hot, within 0.1 ns of the same bench without them. CLKC followed CLK by 0.80, 1.31 and 0.65 ns, and CLKR by 22.5, 32.1 and 16.4 ns, which is 0.4 to 1.6 ns later than without the gates.

At every corner and in both runs PH1 and PH2 were never both above 10 % of VDD, and every pulse of PH1, PH2, CLKC and CLKR, and every low pulse of PH1B and PH2B, was a full pulse (at least 987 ns wide). ENA rose on the second CLK rising edge after each EN rise and fell within 2 ns of each EN fall. In run b the PH1, CLKC and CLKR pulses that were high when EN fell at 12.4 us ran to their normal end, and no PH2 pulse followed. CLKR fell between 20 ns (fast_hot) and 47 ns (slow_cold) after CLK fell.

## Simulation cost

A 20 us transient of clkgen alone at tt, with EN rising at 0.37 us and the bench above, was timed with the `rusage all` report of ngspice. Node transitions were counted in a separate 10 us run at tt that saved every node, as the VDD/2 crossings of the outputs and of every node inside clkgen over the two clocks from 6 us to 10 us.

| Clock generator | Transistors | Circuit equations | Accepted time points | Transient analysis time (s) | Node transitions per clock |
|---|---|---|---|---|---|
| clkdlybuf4s50_1 delays | 833 | 4678 | 12561 | 256.1 | 726 |
| RC delays | 122 | 793 | 10338 | 16.6 | 70.5 |
