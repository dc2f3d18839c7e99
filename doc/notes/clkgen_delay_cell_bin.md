# Delay cell with no valid model at slow_cold

The first retiming delay used sky130_fd_sc_hd__dlygate4sd3_1. At ss and -40 C ngspice stopped with a fatal BSIM4 parameter check (Dsub and Pclm negative) in the pfet_01v8_hvt bin of W = 0.42 um, L = 0.5 um that this cell contains, so no transient ran at slow_cold. The delay chains use sky130_fd_sc_hd__clkdlybuf4s50_1 instead, whose long devices are W = 0.82 um and which simulates at all three corners. The run was a two-cell delay survey at slow_cold in /tmp.
