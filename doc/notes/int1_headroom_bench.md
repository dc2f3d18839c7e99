# int1: saturation margin bench

The headroom bench (benches/headroom.py, row int1_headroom) prints the smallest Vds - Vdsat of int1's folding sources, cascodes, CMFB sources and bias references, in mV. The row asks for at least 60 mV at every corner, and `make crossings` runs the bench at the crossing corners too.

## Operating point

int1 is simulated in the converter's DC state: the drawn core extracted, the bias cell's IREF1, the bridge's 53.5 kohm source impedance at VDD/2 on each input, the 60 pF C1 with about 20 kohm of res_high_po beside each, and EN high. The deck's own sources hold the choppers in one phase (PH1 = VDD, PH1B = 0, PH2 = 0, PH2B = VDD), and then in the other. Each role's figure is the smaller of the two phases.

The op alone lands in int1's second DC state, with the outputs at 4 mV, the inputs at 0.25 V and the input pair off (doc/notes/int1_extraction_merge.md). At tt, nodesets of the inputs and outputs at VDD/2, and of X, Y and TAIL too, did not move it. The bench therefore starts each phase with a 40 us transient from EN rising, which reached the working state by 10 us at tt, and sets every node of the op to where that transient ends. The op must then converge on its own, with no fallback to a transient, and the bench fails unless both inputs are within 60 mV of VDD/2, both outputs within 0.3 V of VDD/2, and the bias cell gives int1 at least 0.5 uA.

## How the devices are found

The extraction numbers its devices X0, X1, ... in an order that changes with the layout, and it names a symmetric device's drain and source by position. The bench therefore reads the int1_core subcircuit of $SIGNOFF_NETLIST and finds each device by its type and terminal nets, matched without regard to case, with drain and source taken either way round. Every instance that fits a role is measured, because a device with fingers or m > 1 is extracted as several.

| Role | Type | Drain | Gate | Source |
|---|---|---|---|---|
| MPA, MPB | pfet | FA, FB | any but DS | VDD |
| MPCA, MPCB | pfet | FA, FB | DS | VDD |
| MPC1, MPC2 | pfet | DP1, DP2 | any | FA, FB |
| MNA, MNB | nfet | NA, NB | VBN | VSS |
| MNC1, MNC2 | nfet | DN1, DN2 | any | NA, NB |
| MPREF | pfet | IREF | IREF | VDD |
| MNREF | nfet | VBN | VBN | VSS |
| MNCN | nfet | VCN | VCN | VSS |
| MPCP | pfet | VCP | VCP | VDD |

The gates of the folding sources MPA and MPB are left open, so that a new bias net keeps them found, and the CMFB's own sources on the same nodes are told apart by their gate DS. The table is ROLES at the top of the script. A role that fits no device fails the bench, as does a device that fits two roles. On the schematic netlist (`--schematic`) each role finds exactly its own instance (XMPA, XMPCA, XMPC1 and so on), and the bench reads 97.61 mV at tt there, against 97.23 mV extracted. When you add a device to int1, such as a low-voltage cascode replica, add its role. When you remove one, remove its role.

Vds and Vdsat are read from the kit's transistor inside each wrapped device, for example `@m.xcore.x73.msky130_fd_pr__pfet_01v8_lvt[vds]`. ngspice gives Vds as positive for a PMOS drawn with its drain and source in order and negative for one extracted the other way round, so the margin is |Vds| - |Vdsat| for both types. On MPC1 (X73) at fast_hot the bench read Vds -0.1467 V, and the op's FA less DP1 is 0.1469 V. ngspice's own `show` of the device gives the same Vdsat of 0.1553 V.

## Results

Every figure is from the extracted int1 core with the bias cell from its schematic, on the circuits of commit 8010cb2. The first three columns come from `signoff sim signoff/sorbit.toml headroom --corner CORNER -j 1`, and the crossing corners from `signoff sim benches/crossings.toml headroom --corner CORNER -j 1`. Values are in mV as the bench prints them, each the smaller of the two phases and of the two sides.

| Role | tt | slow_cold | fast_hot | ss, -40 C, 1.98 V | ff, 85 C, 1.62 V | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|---|---|
| MPA, MPB | 97.23 | 81.81 | 95.33 | 92.10 | 82.85 | 111.81 | 87.47 |
| MPCA, MPCB | 97.97 | 85.86 | 90.90 | 90.64 | 81.23 | 133.36 | 72.25 |
| MPC1, MPC2 | 217.48 | 437.12 | -8.61 | 469.74 | -4.70 | 284.67 | 140.02 |
| MNA, MNB | 123.89 | 105.32 | 141.63 | 121.00 | 118.60 | 164.58 | 94.67 |
| MNC1, MNC2 | 197.47 | 315.50 | 78.61 | 308.16 | 109.74 | 173.18 | 207.55 |
| MPREF | 444.23 | 654.31 | 254.73 | 660.48 | 245.68 | 541.54 | 348.74 |
| MNREF | 547.13 | 617.51 | 488.53 | 622.79 | 482.83 | 568.88 | 526.23 |
| MNCN | 591.34 | 661.44 | 535.53 | 670.26 | 522.82 | 625.79 | 560.30 |
| MPCP | 483.19 | 696.52 | 287.79 | 707.27 | 271.97 | 596.61 | 374.10 |
| headroom_mv | 97.23 | 81.81 | -8.61 | 90.64 | -4.70 | 111.81 | 72.25 |

The cascodes MPC1 and MPC2 are in triode at fast_hot and at ff, 85 C, 1.62 V, which is finding D1 of the design review, so row int1_headroom stands in signoff/pending until int1 is redesigned. The bench took about 4 s of wall clock at tt, both phases together.
