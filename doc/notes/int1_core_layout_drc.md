# int1 core layout: first DRC errors

The first layout of the int1 core matched its schematic but failed DRC in four rules, in both KLayout and Magic.

| Rule | Cause | Fix |
|---|---|---|
| li.5 | The local interconnect was drawn exactly over each diffusion contact, so the licon had no 0.08 um li enclosure on either end. | Each column's li now runs 0.08 um past the contacts at both ends. |
| li.6 | On the 0.42 um wide devices the li over the contacts was 0.30 x 0.17 um, under the 0.0561 um2 minimum. | The same extension brings it to 0.46 x 0.17 um. |
| via.5a | The via1 that ties each tap ring to its supply sat at the ring's corner, where the 0.29 um metal1 strip left 0.07 um of enclosure on both sides. | The via moved 1 um along the ring onto a 0.4 um metal1 pad. |
| m3.6 | The metal3 pads of the metal4 via stacks were 0.4 x 0.4 um, under the 0.24 um2 minimum. | They are 0.4 x 0.62 um. |

After these changes `signoff run signoff/int1_core.toml --only drc,lvs` reports no violation and a matching netlist.
