# Clock generation

The clock generator is built from sky130_fd_sc_hd cells only. CLK enters through a clkbuf_2 and is inverted once by a clkinv_2. EN is taken into two dfrtp_1 flip-flops clocked by the buffered CLK, with EN also on their reset pins, so the enable is released synchronously on a CLK rising edge and removed at once when EN falls. ENA is the synchronised enable through a buf_2, and ENAB its complement through an inv_2 that also drives the bridge header gate.

Two dlclkp_1 clock gates release the analog clocks, one on CLK and one on its complement. Each latches the enable while its own clock is low, so a gated clock can only start or stop on a whole pulse. CLKC is the gated CLK through a clkbuf_2. CLKR is the same gated clock through 58 clkdlybuf4s50_1 cells and a clkbuf_2.

PH1 and PH2 come from a cross-coupled pair of nor2_1 gates. Each phase may rise only after the other phase, taken at its buffered output and delayed by 12 clkdlybuf4s50_1 cells, has fallen, so the gap holds at the outputs that drive the choppers. PH1 and PH2 are driven by buf_4 and PH1B and PH2B by inv_4 from the same internal node. With ENA low both gates hold their outputs low, so PH1, PH2, CLKC and CLKR are low and PH1B and PH2B are high.

## Results

Transient of the schematic netlist in /tmp, 24 us, CLK of 500 kHz from an ideal pulse source with 2 ns edges behind 500 ohm, EN behind 500 ohm with 2 ns edges. EN rises at 5.37 us (CLK low), falls at 13.3 us (CLK low) and rises again at 16.71 us (CLK high). Loads are 0.2 pF on each of PH1, PH1B, PH2 and PH2B, 50 fF on CLKC, the clock pin of a dfxtp_1 on CLKR, 10 fF on ENA and 0.3 pF on ENAB. Times are taken at VDD/2 from the written waveform, whose time step is at most 2 ns, so edge times carry an interpolation error of a few hundred picoseconds.

| Corner | Gap PH1 fall to PH2 rise (ns) | Gap PH2 fall to PH1 rise (ns) | CLKC after CLK (ns) | CLKR after CLK (ns) | PHx to PHxB skew (ps) | Power (uW) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.61 | 4.89 | 0.57 | 20.8 | -130 to 228 | 1.56 |
| slow_cold, 1.62 V, -40 C | 8.41 | 8.36 | 0.82 | 37.2 to 38.6 | -370 to 521 | 1.21 |
| fast_hot, 1.98 V, 85 C | 3.78 | 3.87 | 0.41 | 15.7 to 17.1 | -126 to 230 | 2.07 |

At every corner PH1 and PH2 were never both above 10 % of VDD, and every pulse of PH1, PH2, CLKC and CLKR after either EN edge was a full pulse (at least 991 ns wide). ENA rose on the second CLK rising edge after EN and fell with EN. The power includes charging the 0.8 pF of phase loads, which alone accounts for about 1.3 uW at 1.8 V.

EN falling while CLK is high was not simulated.
