# Supply current with EN low

The power_down bench runs the whole converter (sorbit) from its operating point with EN low, raises EN at 3.3 us, stops CLK low after ten clocks (20 us) and lowers EN at 21.5 us, where a clock gate that latched its enable while CLK was high would keep it. CLK restarts at 31 us. The supply current is averaged over one clock from three clocks after EN falls with CLK stopped (27.5 to 29.5 us), and over two clocks with CLK running (33 to 37 us). off_current_ua is the larger, and the bench fails unless PH1, PH2, CLKC, CLKR and ENA stay below 10 % of VDD and PH1B and PH2B above 90 % from 27.5 us to the end. The row enable_off_current holds it to 1 uA at every corner.

| Corner | CLK stopped | CLK running | Row |
|---|---|---|---|
| tt | 0.813 uA | 0.35 uA | met |
| slow_cold | 13.20 uA | 9.4 uA | missed |
| fast_hot | 0.859 uA | 0.80 uA | met |

These are schematic figures from `signoff sim signoff/sorbit.toml power_down --corner CORNER`. The 19 uA once read at an operating point with EN low came mostly from the comparator (17.3 uA at tt), whose latches have no defined state there. In a transient the comparator draws 0.2 nA with EN low.

## Contributors

A copy of the converter with one supply for each block gave these averages from 6 to 8 us after EN fell, with CLK running:

| Block | slow_cold | tt | fast_hot |
|---|---|---|---|
| int1 | 13.2 uA | 0.61 uA | 0.41 uA |
| int2 | 0.10 uA | 0.20 uA | 0.42 uA |
| clkgen | 24 nA | 27 nA | 36 nA |
| bridge | 0.4 nA | 0.1 nA | 23 nA |
| comparator, bias | below 2 nA | below 1 nA | 3 nA |

clkgen draws its share from CLK toggling its input inverters and the synchroniser's clock pins. The bridge's share at fast_hot is the off current of the 160 um enable header.

## int1: class-AB control left on

With EN low, int1_core pulls X1 and X2 to VDD and Y1 and Y2 to VSS, but the gates of the class-AB control devices (VBNAB for MABN1 and MABN2, VBPAB for MABP1 and MABP2) are left floating, and they keep the voltage they had while enabled. Each control pair then conducts between a node pulled high and a node pulled low. At slow_cold the gates hold for much longer than a conversion, and MABN1 and MABN2 carry 4.7 uA each (Vgs 0.66 V), MABP1 and MABP2 1.26 uA each. At tt and fast_hot leakage drains the gates partly, so the current is 0.2 to 0.6 uA and decays.

The fix is a switch on each gate in int1_core: an nfet_01v8 from VBNAB to VSS driven by ENAB, and a pfet_01v8 from VBPAB to VDD driven by ENA (0.42/0.15 each, like MEX and MEY). A copy of the int1_core netlist with these two switches brought int1's share to 0.5 nA, 0.8 nA and 60 nA, and the whole converter to 0.13, 0.23 and 0.54 uA at slow_cold, tt and fast_hot in the same per-block run.

## int2: common-mode reference always on

int2 has no enable, and its common-mode reference (MV1 and MV2, two 0.42/20 PMOS diodes from VDD to VSS) conducts whenever VDD is up, 0.23 uA at fast_hot at an operating point. The rest of int2 draws little, because the bias leaves its IREF input without current. Switching the reference needs an enable port on int2.
