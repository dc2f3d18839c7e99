# Power bench on the extracted int1 core

With the extracted int1 core in place of its schematic, the power bench at tt printed power_uw = 122.9, but the run was voided by an ngspice error. It was run as `signoff sim CONFIG power --corner tt`, where CONFIG was a copy of `signoff/sorbit.toml` that gives int1_core its layout.

The error comes from the operating point with EN low. Dynamic gmin stepping reports a singular matrix at xdut.xreadout.xint1.xcore.na, and ngspice prints `Error: 6.18736e+237, 2 out of range for ^` in the body of the clkgen delay resistor (b.xdut.xreadout.xclkgen.xrdly.brbody). True gmin stepping then converges to the same 17.4 uA disabled current as the schematic. On the schematic the same run also steps gmin (singular at xcore.x1) but without the error, and reads 122.8 uW.

While the core is disabled, NA and NB are held only by transistors that are off: VBN is pulled to VSS, so MNA and MNB are off, and VCN falls to VSS with IREF pulled to VDD, so MNC1 and MNC2 are off as well. The extracted capacitors leave the DC network unchanged, but they change the path that gmin stepping takes.

A nodeset of 0 V on xint1.xcore.na and xint1.xcore.nb, added to a copy of that run's deck, removed the error, and the operating point still converged to 17.4 uA. The fix belongs in `benches/power.sp` (its `.nodeset` line). NA and NB are labelled in the layout, so the nodeset also holds under a layout fault.
