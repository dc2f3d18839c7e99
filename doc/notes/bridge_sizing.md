# Bridge and DAC sizing

Each arm is one resistor body. The layout is meant to split every arm into units of about R0/5 = 29 kohm (5 for Rp and Rn, 7 for Rdac), interdigitated with its partner, so that the DAC ratio is exact including the heads. The schematic draws each arm as a single body of the same total length, because every xhigh_po instance carries a behavioural body that costs about as much simulation time as five transistors, and 24 units per bridge (72 with the two replica bridges of the converter benches) doubled the time of a converter run. The single body has 2 heads where the units have 10, which moves Rdac/Rn by less than 3e-4. That is a constant ratio error, which the replica bridges of the benches include.

Each Rdac is drawn as two halves with a MIM capacitor from their midpoint to VSS, which shapes the DAC edges (dac_edge_shaping.md). The halves are 10 nm shorter than half of 137.2 um, because their two extra heads outweigh the 59 nm of body that the split loses.

| Element | Device | W/L (um) | Units in the layout | Value at tt |
|---|---|---|---|---|
| Rp (VDDB-A, B-VSS) | res_generic_po | 1 / 2857.5 | 5 | 145.0 k at 20 C, 145.9 k at 27 C |
| Rn (A-VSS, VDDB-B) | res_xhigh_po | 1.41 / 98 | 5 | 144.96 k |
| Rdac (A-SWA, B-SWB) | res_xhigh_po, two halves in series | 2 x 1.41 / 68.59 | 7 | 202.70 k at 27 C, 0.9 V across (one 137.2 um body: 202.71 k) |
| DAC midpoint capacitor (DMA, DMB to VSS) | cap_mim_m3_1 | 31.5 / 31.5 | | 2.0 pF |
| DAC switch, PMOS | pfet_01v8 | 120 / 0.18, nf 12 | | 36 ohm |
| DAC switch, NMOS | nfet_01v8 | 30 / 0.15, nf 6 | | 30 ohm |
| Enable header | pfet_01v8 | 160 / 0.18, nf 16 | | 0.45 mV drop at 17 uA |

The xhigh_po width of 1.41 um is one of the kit's fixed precision-resistor widths and keeps clear of the model's current-crowding term below 0.69 um. The generic_po width of 1 um keeps the edge bias (56 nm) to 6 % of the width. Every xhigh_po substrate terminal is tied to VSS. A and B each carry a 0.2 pF estimated wire load for the route to int1 and the poly-to-substrate capacitance of Rp, which the generic_po model does not contain.

The PMOS switch resistance in the kit model is dominated by its series resistance (about 4.5 kohm um), so the switch must be wide. Its gate, with the NMOS, loads D and DB with 194 fF each at tt (charge over swing in a transient), not the 60 fF first assumed for the comparator drivers.

## Results

These figures were taken with the arms drawn as units, before the arms became single bodies. Simulated in /tmp with the schematic netlist, A and B held at VDD/2 by ideal sources, D static. Resistances are taken from the voltage across each element and the current in its first resistor. Switch resistances are the drain-source voltage over the drain current of the conducting device. The ideal average mu is obtained from charge balance of the differential node current in the two DAC states, so it includes the switches and the header. The formula column is 1/2 + (Rdac/2)(1/Rn - 1/Rp) with the bare resistors.

| Corner | T (C) | Rp (k) | Rn (k) | Rdac (k) | PMOS sw (ohm) | NMOS sw (ohm) | mu | mu formula |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 | 137.74 | 144.94 | 202.84 | 34.5 | 24.5 | 0.46358 | 0.46342 |
| tt, 1.8 V | 27 | 145.90 | 144.96 | 202.86 | 35.9 | 30.0 | 0.50470 | 0.50453 |
| tt, 1.8 V | 85 | 153.86 | 144.91 | 202.79 | 36.6 | 34.3 | 0.54090 | 0.54072 |
| ss, 1.62 V, res high | -40 | 162.68 | 166.67 | 233.25 | 43.7 | 29.5 | 0.48298 | 0.48283 |
| ss, 1.62 V, res high | 85 | 181.72 | 166.63 | 233.21 | 44.7 | 40.3 | 0.55826 | 0.55809 |
| ff, 1.98 V, res low | -40 | 117.57 | 123.21 | 172.42 | 29.3 | 18.5 | 0.46658 | 0.46642 |
| ff, 1.98 V, res low | 85 | 131.33 | 123.18 | 172.38 | 31.5 | 32.8 | 0.54360 | 0.54340 |
| ss, 1.98 V, res high | -40 | 162.68 | 166.66 | 233.22 | 32.9 | 25.5 | 0.48305 | 0.48288 |
| ff, 1.62 V, res low | 85 | 131.33 | 123.19 | 172.41 | 38.1 | 36.0 | 0.54353 | 0.54336 |

The worst switch is 44.7 ohm (PMOS, ss, 1.62 V, 85 C), under the 50 ohm limit. The header drop is at most 0.51 mV (ff, 1.98 V) at a header current of 22 uA. The bridge draws 16.8 uA at tt, 30.3 uW.

Note that Rn and Rdac show no temperature coefficient, because ngspice drops it from the xhigh_po body. The simulated mu therefore spans 0.464 to 0.541 from -40 to 85 C at tt.

## Operating point

With A and B free (only the bridge and its wire loads), the operating point converged at -40, 27 and 85 C at tt, slow_cold and fast_hot with ENB low and ENB high, without nodesets. A and B sat between 0.59 and 1.26 V with ENB low, and every node was below 3 mV with ENB high. With the header off the cell draws 0.09 nA at tt and 23 nA at ff, 1.98 V, 85 C. In a converter deck, give `.nodeset v(A)=vdd/2 v(B)=vdd/2` anyway, because int1 presents a high impedance at those nodes.
