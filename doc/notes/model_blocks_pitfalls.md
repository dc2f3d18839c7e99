# Block simulations of the model: decks that gave wrong or no figures

The first int1 transfer deck tied each output back to its virtual ground through a 0 V source, as C1 would at DC, and swept a current into A. Several sweep points settled with both outputs and both inputs near 5 mV, a false operating point in which the input pair is off, and the curve jumped between the two states. The outputs are now tied to each other by the probe source, so the output difference stays at zero and the CMFB keeps the common mode, and A is driven through the bridge impedance.

With that circuit, a DC sweep of A at -40 C fell back to gmin stepping at every point and took about 4 CPU minutes for each phase, against 5 seconds at 27 C. The sweep is now a transient ramp of A from zero each way. A ramp of 100 us read 50 % more A - B than the DC sweep at 12 uA, because a node of the held amplifier settles in tens of microseconds, and ramps of 2 ms and 10 ms still differed by 2 %. The ramp now takes 20 ms, which costs no more CPU than a short one because the step is a fixed fraction of the ramp, and the three temperatures take about 25 CPU seconds.

benches/bench_bridge.inc sets its own `.param mu=0.85`, and the last `.param` wins, so a deck that set mu above the include trimmed the bridge to 0.85 while D ran at a duty of 0.5. int1 then railed within a few clocks. The edge deck sets mu after the include.

A `.param MC_MM_SWITCH=1` or `.option seed` after the corner's header does not change the mismatch draw, because the kit's models are read with the values of the header. Each offset sample therefore gets its own copy of the header with the switch on and its seed, and the same copy serves all three temperatures in one ngspice session, which keeps the devices of the sample.

In a `.control` loop that runs several `.noise` analyses, `setplot noise1` always selects the first one, so the first run's spectrum was read at every temperature. Each spectrum is now written from the current plot and the plots are destroyed before the next analysis. ngspice lists the per-device contributions only when the analysis asks for a summary (`noise ... lin 1 1k 1k 1`), and a `save` line removes them.

At slow_cold and -40 C the held-chopper gain read 65.6 dB, against 85.8 dB once fixed. Where the transient leaves its operating point, the output current swings through zero for a few steps, and the measure took that crossing at the start of the ramp. Every measure and every curve point now starts after the first 1 % of the ramp. A span for the ramp taken from an operating point at 50 uV was also too wide there, because the current is strongly nonlinear near zero, and left 18 points within 16 uA. The span now comes from a coarse ramp.

The edge bench started with the outputs at mid supply and both chopper phases off until clkgen's enable synchroniser let them run. With six clocks before the first window, int1 at slow_cold was still slewing back at -40 and 27 C, A - B averaged up to 120 mV a clock, and the edge charge read up to 1.35 pC against a few fC at tt. Twelve clocks passed the 5 mV test on A - B but were still not settled at slow_cold and -40 C, where the charge at mu = 0.5 read -1.91 fC against -0.85 fC after 24 and 36 clocks. The bench now starts from a quiet run (model_blocks_decks.md).

Three ways of starting the edge bench settled failed on false states of int1. An operating point with int1's inputs and outputs held at mid supply left its class-AB nodes near 1.5 V, and the released outputs fell to ground for 2 us. An operating point with ENA forced high and 10 kohm beside each C1 put both outputs at ground at slow_cold and -40 C, and so did a differential feedback in place of the resistors. In both, clkgen's PH2 clock gate latch had come up clear while CLK was low, so every chopper switch was open, the fault already met at the start of the offset bench (int1_offset_bench_start.md). The quiet run sets that latch with an initial condition (in the clkgen of the project's own transistors, the synchroniser's latches, since PH2B there takes ENA directly). Its differential feedback of 100 uS oscillated at slow_cold and -40 C, with A - B swinging by 140 mV, and 30 uS settles within 10 us.

A `meas tran ... integ` over a window does not interpolate at its limits, and two window charges read 17 fC apart where the window difference is well below 1 fC. A `meas` result keeps seven digits, so the window charges are taken from the integrated current less its value at the first window.

Started enabled, the chopped-gain bench failed its transient operating point at slow_cold and -40 C and the output railed, and the offset bench found an operating point with both outputs near ground at fast_hot and 27 C, and with nodesets on the virtual grounds and the outputs at slow_cold and 85 C. Both still start with EN low.

The edge deck drew its D and DB drivers as the kit's buf_4 and set the kit-cell clkgen's synchroniser and gate latches by the names of their inner nodes. Once the comparator and clkgen were drawn from the project's own transistors, the sign-off's netlist no longer carried buf_4, so every edge run stopped on an unknown subcircuit, and the initial conditions named nodes that no longer exist, which ngspice ignores with a warning only. The deck now draws the comparator's own two driver inverters and sets the new synchroniser's latches (m1, q1, m2 and ENA), and the offset decks guide the new gate latch en1 in place of the old gclkb.
