# sinc2 decimator

The decimator (rtl/sinc2.sv) turns the bitstream into a code every 2500 clocks, each code the sinc2 sum of the last 4999 bits. Two 23-bit integrators take BS on CLK falling, half a period away from the BS edges that the retiming flip-flop launches about 20 ns after CLK rises. Two differentiators run on CLK rising once every 2500 clocks. The sums wrap modulo 2^23, which leaves each code exact because a window of ones gives 2500^2 = 6,250,000, below 2^23. CODE is the bitstream average times 2500^2.

| Port | Direction | Description |
|---|---|---|
| CLK | input | the converter's 500 kHz clock |
| EN | input | asynchronous, high runs the decimator, low clears it at once |
| BS | input | bitstream from the converter, sampled on CLK falling |
| CODE[22:0] | output | sinc2 sum of the last 4999 bits, changes on CLK rising |
| READY | output | high for one CLK period from the CLK rising edge that presents a new CODE |

Sample CODE and READY on CLK falling, as the decimator samples BS.

## Start after EN

Clocks are counted from EN. Clock 1 is the first CLK rising edge after EN rises, and bit n is the BS value launched by clock n. EN is synchronised by two flip-flops on CLK rising with EN on their resets, as in clkgen, so the synchronised enable rises with clock 2. The filter is held clear until clock 64 (62 clocks after the synchronised enable) and integrates from bit 64 on. The first decimation, at clock 2564, holds only half a window and is not presented.

| Event | Clock |
|---|---|
| synchronised enable rises | 2 |
| first bit integrated | 64 |
| first READY, CODE of bits 64 to 5063 | 5064 |
| each later READY, CODE of the 5000 bits before it | 5064 + 2500 k |

A window of bits 64 to 5063 has 5000 bits, and the oldest one has weight zero, so the taps 1, 2, ..., 2500, ..., 2, 1 fall on bits 65 to 5063. That is `model.sinc2.code(bits[64:5064])` with the bits indexed by clock. EN low clears every register, so CODE and READY read zero until the next first READY. The registers have no reset of their own, so EN must be low at power-up.

## Testbench

`python3 benches/decimator.py FOLDER` (or with `SIGNOFF_DIR` set) runs two Icarus testbenches and prints `failures` and `unknown_outputs`. The function testbench (benches/decimator/sinc2_tb.sv) drives bitstreams of the noise-free loop model at mu of 0.15, 0.3, 0.5, 0.62 and 0.85, a stream of ones and one of zeros, with EN rising at seven phases from a CLK rising edge: -1 ps, +1 ps, 20 ns (the BS edge), 500 ns, 1 ps before and after CLK falls, and 1500 ns. It checks READY in the middle of every clock from clock 1, and the first three codes against `model.sinc2.code`. The reset testbench (benches/decimator/reset_tb.sv) starts with every register unknown, EN unknown for 150 ns and then low, and BS unknown while EN is low and through clock 63. It runs to two codes, drops EN while CLK is high in the middle of a window, and runs again to two codes with EN rising 1 ps after CLK falls. Every unknown bit of CODE or READY once EN has first been low, at every CLK edge and every output change, counts in `unknown_outputs`.

`python3 benches/decimator.py build/logic/decimator` gave 151 codes checked, `failures = 0` and `unknown_outputs = 0` in 8 s of CPU time. With tests/faults/logic_window_short.patch applied to a copy (a decimation counter that wraps one clock early), the same bench gave `failures = 302`.

## Flow

`python3 benches/decimator_flow.py FOLDER` runs the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) from synthesis to the final layout, then times the routed design in one OpenROAD run for each corner with only that corner's Liberty loaded, the extracted SPEF and a 5 % derate, early and late. It prints the routing DRC and antenna violations together as `violations`, and the worst setup and hold slack over the two corners.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

The flow repairs timing at both corners after the clock tree is built (SKIP_CTS_REPAIR_TIMING with flow/post_cts.tcl, which reads the SDC again with propagated clocks) with a hold margin of 0.1 ns. The SDC holds BS to its delay after CLK rising as measured in the modulator runs at slow_cold and fast_hot (the file names are in its comments), treats EN as asynchronous with a bound of half a clock, and times CODE and READY against CLK falling.

`python3 benches/decimator_flow.py build/logic/flow_run1` gave the figures below in 2.6 minutes (3.8 CPU minutes on 2 cores). The block holds 138 flip-flops and 10,999 um2 of cells on a die of 149.7 by 149.7 um.

| Figure | slow | fast |
|---|---|---|
| worst setup slack | 896.43 ns | 899.01 ns |
| worst hold slack | 0.798 ns | 0.094 ns |

Routing left no DRC and no antenna violation. The SDC gives CLK the 5 ns edge that the converter's CLK port allows, beyond the 1.5 ns that the Liberty tables reach, so the timing report lists a max slew violation at CLK and at the input of the root clock buffer, whose delay is then extrapolated. Every register's clock passes through that buffer. The timing script fails if check_setup lists anything, such as an unconstrained endpoint. The setup slack is large because every path has half a period or more, and the worst one is a CODE output timed against CLK falling. The SPEF comes from the flow's single extraction rules, so the slow and fast corners differ in their cells, not in their wiring.

The routed netlist of that run (6_final.v) was also simulated once by hand with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v, compiled with FUNCTIONAL and a unit delay). The function testbench passed with the streams at mu of 0.15 and 0.85, ones and zeros, each with EN rising 1 ps before CLK rises, 1 ps after it and 1 ps after CLK falls (12 runs, 36 codes, no failure), and the reset testbench gave 4 codes with no failure and no unknown output bit. That simulation is not part of either bench.
