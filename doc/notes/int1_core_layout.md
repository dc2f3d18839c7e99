# int1 core layout

The int1 core is drawn by `layout/int1_core.tcl`, a batch Magic script that `make layout` runs. It writes `build/layout/int1_core.mag` with its kit subcells (the res_high_po segments and the 16 x 16 um MIM, both from Magic's sky130 generators) and `build/layout/int1_core.gds`. The MOS devices are painted by the script. `make layout-png` renders `doc/int1_core_layout.png`. The 60 pF integrating capacitors are not part of the core and stay in `cells/int1.spice`.

Every converter bench reads `build/layout/int1_core.mag` through `signoff/sorbit.toml`, so the script writes its cells into `build/layout/staging` and then moves them into `build/layout` one by one. A run that starts while the layout is rebuilt reads either the old cell or the new one. When the script deleted the old files before writing, such a run found no cell and failed with `Magic did not read build/layout/int1_core.mag cleanly`.

## Floorplan

The cell is 343 x 103 um, and signoff measures 35,248 um2. The NMOS, the Miller network and the CMFB resistors sit in the lower part inside one p-tap guard ring, and the PMOS sit in one n-well inside an n-tap ring at the top. A routing channel of metal3 tracks lies between the two rows, 42 tracks for the NMOS side and 24 for the PMOS side, at a 0.8 um pitch. Both rows turn their gate contacts toward the channel. Every source, drain and gate column rises on its own metal2 line to the track of its net, and a net that both rows reach joins its two tracks with one metal4 jumper. Nets of one row take the tracks nearest that row. Within a group the tracks are ordered by the position of their terminals along the row, which keeps the two halves of a differential net apart: X1 to X2 extracts at 0.8 fF and Y1 to Y2 at 2.0 fF.

From the axis outward, the NMOS row holds the input pair, the mirrored NMOS pairs, then on each side the Miller zero resistors, one resistor pair, the two Miller capacitors and the bias devices. The CMFB sense pair RS1/RS2 is on the left and the VDD/2 divider RD1/RD2 on the right. The PMOS row holds the interdigitated current sources on the axis, the mirrored PMOS pairs and the bias devices.

The power-down switches sit beside the nodes they hold. MEX1/MEX2 end the PMOS pairs and MEY1/MEY2 end the NMOS pairs. MEND is the last NMOS device on the right, MEBN the last on the left, and MEIR the last PMOS device on the left. MEVN follows the class-AB bias diodes MNR2 and MNR1 in the NMOS row on the right, and MEVP follows MPR2 and MPR1 in the PMOS row on the right.

## Matching

| Devices | Arrangement |
|---|---|
| M1, M2 | cross-coupled quad of 5/1 lvt units in two rows (M1 M2 over M2 M1), poly dummies at both ends of every unit, p-tap walls at its sides and bottom, closed by the ring's top side. The lower row reaches the channel on metal4 over the upper row. |
| MSI1 to MSI4, MCA/MCB, MNC1/MNC2, MSN1 to MSN4, MABN1/MABN2, MON1/MON2, MCS/MCR | mirrored about the pair's axis |
| MCT | two halves, one on each side of the axis under MCS and MCR |
| MEY1 with MENA, MEY2 with MENB | one strip of 2 fingers each (Y1 VSS NA and Y2 VSS NB), sharing the VSS source, mirrored about the pair's axis |
| MPC1/MPC2, MSF1 to MSF4, MABP1/MABP2, MOP1/MOP2, MEX1/MEX2 | mirrored about the pair's axis |
| MPA, MPB | one strip of 10 fingers with shared sources, drains A B B A A B B A A B |
| MPCA, MPCB and MNA, MNB | strips of 4 fingers, A B B A |
| RS1, RS2 and RD1, RD2 | side by side, 8 and 16 segments of 34 um |
| RZX, RZY | 6 segments of 25 um and 4 of 18.75 um, mirrored left and right |

Every resistor is drawn as straight segments in series, joined at their heads in metal1, so the extracted lengths add up exactly to the schematic's.

## Ports and probed nets

Every port is labelled on its metal3 track, in the schematic's port order. CMS, X1, Y1, TAIL, FA, NA and NB are labelled as well, because the benches probe them (xcore.cms and the others).

## Results

`signoff run signoff/int1_core.toml -j 2` passes every check. KLayout and Magic find no DRC violation, and LVS matches 78 devices and 13 ports. The extracted wiring is 1285.7 fF (int1_core.wiring_fF), 12 to 102 fF on each signal net, against the 10 fF that the schematic used to carry on X1, X2, Y1 and Y2.

| Corner | IREF | pm_dm, schematic | pm_dm, extracted | pm_cm, schematic | pm_cm, extracted |
|---|---|---|---|---|---|
| tt | 2.05 uA | 89.3 | 81.0 | 72.7 | 64.6 |
| slow_cold | 1.45 uA | 75.2 | 70.3 | 74.6 | 69.3 |
| fast_hot | 2.80 uA | 88.6 | 77.9 | 68.7 | 58.4 |

The extracted figures are from that run (pm_cm and IREF from its int1_loop logs). The schematic figures are from `signoff sim signoff/int1_core.toml int1_loop --corner CORNER --schematic`. In both, the bias cell feeds IREF.

The wiring costs 5 to 11 degrees of margin. Deleting the extracted wiring capacitors of some nets from the netlist of that run, and running its int1_loop decks again, gave these margins:

| Capacitors deleted | pm_dm, slow_cold | pm_cm, fast_hot |
|---|---|---|
| none | 70.3 | 58.4 |
| all | no operating point | 69.4 |
| X1, X2, Y1, Y2 | 74.2 | 59.4 |
| FA, FB | 72.8 | 60.0 |
| FA, FB, DA, DB, NA, NB, TAIL | 73.2 | 62.8 |
| DS, DR, CT | 70.5 | 61.3 |
| CMS | 70.3 | 60.2 |

Two of the slow_cold decks found an operating point with both outputs near VSS, which the bench refuses. A nodeset of 0.81 V on OUTP and OUTN brought the deck without the folding-node capacitors to the normal point, but not the deck without any wiring capacitor. Note that these decks must run with ngspice's HSPICE compatibility (`set ngbehavior=hsa`), as signoff runs them, or the margins move by about 1.3 degrees.

The largest parts of the wiring capacitance are to VSS and VDD (substrate, n-well and supply tracks, 7 to 15 fF on each of these nets), followed by neighbouring signal wires such as FB to ENA (6.3 fF), FA to X1 (5.3 fF) and X1 to Y1 (5.3 fF). The common-mode margin at fast_hot is the thinnest, at 3.4 degrees above the converter's 55 degree row. A tighter floorplan, with the output choppers, the folding-node devices and the CMFB devices closer together, is where the margin can be won back.

## Sign-off configuration

`signoff/int1_core.toml` simulates the extracted core in int1_loop and takes int2 and the comparator from their schematics through `[spice] include`, with the kit's sky130_fd_sc_hd netlist for the comparator's flip-flop and buffers. Listing int2 and the comparator as cells with no layout makes the phase_margin_dm row fail as not yet drawn, so they are not listed.
