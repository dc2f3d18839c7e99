# clkgen redrawn from the project's own transistors

Three failures were met while clkgen was redrawn from the project's own transistors (doc/notes/clkgen_design.md). Each was found with the clock generator's testbench, benches/clkgen.sp, against the kit-cell design in the same deck, or with the power bench. All figures are from the schematic.

## Gaps shorter than before

With the 36 kohm gap resistors of the kit-cell design, the gap from PH1 falling to PH2 rising was 6.49 ns at tt, 9.76 ns at slow_cold and 4.72 ns at fast_hot, against 7.13, 10.74 and 5.12 ns before, and its break-before-make 4.53, 6.17 and 3.38 ns against 5.12, 6.94 and 3.80 ns (/work/runs/clkgen/cg_new2_CORNER). The other gap was 0.3 to 0.5 ns longer than before. The NAND3 that now pulls PH2B low falls 2.52 ns after its delayed input crosses VDD/2 at tt, where nand2_1 took 2.95 ns, so it ends the gap from PH1 falling sooner (/work/runs/clkgen/gap_wt_clkgen and gap_base_tree). The resistor from PH1B was lengthened to 47 kohm (0.35 um by 46 um) and the one from PH2B to 39 kohm (0.35 um by 38 um), which gives gaps of 7.50 and 7.64 ns at tt, 11.22 and 11.54 ns at slow_cold and 5.43 and 5.49 ns at fast_hot, each longer than before.

## CLKR late at slow_cold

With both stages of the CLKR buffer at buf_1's widths (0.52 um NMOS, 0.79 um PMOS) and an estimated 1 fF on the node between them, CLKR followed CLK by 31.5 ns at slow_cold against 30.2 ns before (/work/runs/clkgen/cg_new4_slow_cold). The first stage crosses its threshold on the slow RC edge with little current, so the capacitance of its output node sets its delay. In a test of the two stages alone at slow_cold (/work/runs/clkgen/dbg/b.sp), the junction areas added 0.49 ns and the 1 fF added 0.83 ns to the kit buf_1's delay. Both stages at 0.65 um and 1 um brought CLKR back to 30.5 ns, but the larger first stage's crowbar current on the slow edge raised the power bench's figure from 122.934 to 122.958 uW (/work/runs/clkgen/short_new5/power). With the first stage back at buf_1's widths it read 122.935 uW (/work/runs/clkgen/power_v6). The first stage keeps buf_1's widths, the second stage is 0.42 um and 0.64 um, and the node between them, which lies inside the buffer, carries no wire estimate. CLKR then follows CLK by 30.5 ns at slow_cold and the power bench reads 122.932 uW (/work/runs/clkgen/short_new9/power).

## ENA late

With 0.42 um devices throughout the synchroniser, ENA rose 0.90 ns after its CLK rising edge at tt, against 0.50 ns before, and fell 0.93 ns after EN at tt and 1.49 ns at slow_cold, against 0.61 and 0.98 ns (/work/runs/clkgen/cg_new4_CORNER). The two PMOS devices that set ENA are now 1 um wide, and the clear from EN to ENA passes through 1 um PMOS devices that pull m1b and m2b up and NMOS devices of 0.65 um and 1 um that pull q1 and ENA down. ENA rises 0.50 ns after its CLK rising edge at tt and falls 0.63 ns after EN at tt, 1.09 ns at slow_cold and 0.40 ns at fast_hot.
