# Analog clocks left on with EN low

EN clears the synchroniser at once, but each dlclkp_1 clock gate latches ENA only while its own clock input is low. When EN fell while CLK was low and CLK then stayed low, the gate on the inverted clock kept its enable, so gclkb stayed high and PH2 stayed on. When EN fell while CLK was high and CLK stayed high, CLKC, CLKR and PH1 stayed high in the same way. A transient of clkgen alone at tt reproduced the second case: with CLK stopped high after EN fell, PH1, CLKC and CLKR ended at 1.8 V.

Each clock gate is now followed by an and2_1 whose second input is ENA, and the phase NANDs and the CLKR delay take their clocks from those gates. With EN low, PH1, PH2, CLKC and CLKR are low and PH1B and PH2B are high whatever CLK does. The same transient with the gates ended with every analog clock in that state, for CLK stopped high and stopped low. The power_down bench stops CLK low 1.5 us before EN falls, restarts it five clocks later, and fails unless every analog clock stays in its off state with CLK stopped and running. The gaps and CLK-to-CLKC delays moved by less than 0.1 ns (figures in clkgen_design.md).

The clock generator drawn from the project's own transistors keeps this behaviour without the and2_1 gates: ENA low clears the latch of the gate on CLK, and ENA is an input of the NAND that drives PH2B (clkgen_design.md). Its testbench stops CLK high and low after EN falls and checks every analog clock and ENAB in their off state.
