# Power-down of the extracted int1 core

With EN low the int1 core pulls IREF to VDD, VBN to VSS, X1 and X2 to VDD and Y1 and Y2 to VSS, and opens its CMFB divider. Four more switches hold the nodes that no bias current defines once the sources are off.

| Device | Node | Held at | Reason |
|---|---|---|---|
| MEVN | VBNAB | VSS | class-AB NMOS gates |
| MEVP | VBPAB | VDD | class-AB PMOS gates |
| MENA, MENB | NA, NB | VSS | sources of the cascodes MNC1 and MNC2 |

Without MEVN and MEVP, the class-AB gates floated and kept their enabled voltage. MABN1/MABN2 and MABP1/MABP2 then conducted between X (pulled high) and Y (pulled low), and the converter drew 13.2 uA with EN low at slow_cold, against the 1 uA of enable_off_current.

Without MENA and MENB, NA and NB were held only by transistors that are off, because VBN at VSS turns off MNA and MNB and VCN falls to VSS with IREF at VDD. The operating point then went into gmin stepping, which reported a singular matrix at xdut.xreadout.xint1.xcore.na. On the extracted core ngspice also printed `Error: 6.18736e+237, 2 out of range for ^` in the body of the clkgen delay resistor (b.xdut.xreadout.xclkgen.xrdly.brbody), and that error voided the power bench.

## Results with the switches

These runs simulate the extracted core, because `signoff/sorbit.toml` gives int1_core its layout. Every other cell is its schematic.

| Command | Corner | Figure |
|---|---|---|
| `signoff sim signoff/sorbit.toml power_down --corner slow_cold -j 1` | slow_cold | off_current_ua = 0.113 |
| `signoff sim signoff/sorbit.toml power_down --corner tt -j 1` | tt | off_current_ua = 0.205 |
| `signoff sim signoff/sorbit.toml power_down --corner fast_hot -j 1` | fast_hot | off_current_ua = 0.474 |
| `signoff sim signoff/sorbit.toml power --corner tt -j 1` | tt | power_uw = 122.9 |

No run was voided, and none printed the out-of-range error. At tt and slow_cold the operating point still starts with dynamic gmin stepping, which fails with a singular matrix at xcore.ct, and true gmin stepping then completes. At fast_hot dynamic gmin stepping completes. CT is the CMFB tail, held only by MCT (off with VBN at VSS) and the CMFB pair.

The power bench's operating point, which has EN low, still draws 17.4 uA at tt. The power_down bench reads 0.2 uA at tt once the converter has run and been disabled, so the current belongs to the operating point and not to a block that stays on. In that operating point the comparator latch outputs (xcomparator.q and xcomparator.qb) both sit at 0.80 V, although the bench sets a nodeset on them.
