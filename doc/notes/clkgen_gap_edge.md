# Phase gap set by the NAND edge

The first RC clock generator used 70 kohm and 102 fF (7 ns) in each gap feedback. At tt both gaps came out at 10.5 ns against the 5 ns expected from the RC alone, and PH1 lagged PH1B by 2.1 ns. The nand2_1 that drives PH1B or PH2B pulls 0.2 pF of chopper gates through two series NMOS devices. Its slow edge into the RC and the equally slow edge of the far NAND together added about 5.5 ns, and that part of the gap grows at slow_cold, where the 15 ns limit applies. slow_cold was not run with these values. The gap resistors were shortened to 36 kohm (3.7 ns), which gives 7.3 ns at tt, 11.5 ns at slow_cold and 5.1 ns at fast_hot. The run was the 24 us transient of the first netlist at tt (EN sequence a of clkgen_design.md).
