# Supply sensitivity from the xhigh_po substrate coefficient

The bitstream average is meant to depend on resistor ratios alone, so it should not move with the supply. From the block simulations at tt (build/loop/blocks_tt_from_blocks_run.json, a copy of the blocks.json of build/blocks/run_tt), the model reads 474 mK/V as simulated and 126 mK/V on the card, against the 50 mK/V of the stretch row. Nearly all of it comes from the bridge.

## Cause

The kit's xhigh_po body carries a substrate factor, (1.2 + 0.04126 tanh(8.697e-3 (2 v(sub, r1) + 39.86))) normalised to its value at zero bias, which moves the body by about 5.3e-4 per volt of v(sub, r1). Rn and Rdac have their substrate terminal on VSS and one end at a virtual ground, which sits at VDD/2. From 1.62 to 1.98 V the virtual grounds rise by 0.18 V, so Rn and Rdac of the bottom side fall by about 1e-4. On the top side the r1 end is at VDDB, and Rn there falls by about 3e-4, which includes the enable header's drop. generic_po has no such term, so Rn/Rp moves by about 1.5e-4 and mu by about 1e-4, which is 170 mK over the supply range at 0.61e-3/K.

Rn of side A reads 144,741 and 144,727 ohm at 1.62 and 1.98 V and 27 C, and Rn of side B reads 144,762 and 144,717 ohm, in the bridge operating points of the block simulations at tt (bridge_supplies.log of build/loop/model_tt_first, from `signoff sim signoff/sorbit.toml model --corner tt -j 1`, read by model.blocks). Those bridge figures with every int1 figure hand-written (build/loop/hybrid_tt.json) gave 466 and 124 mK/V, so int1 adds little.

## Fix

No fix is in place. The factor vanishes only if v(sub, r1) stays fixed as the supply moves, for example with each xhigh_po turned so that its r1 end is at its virtual ground and its substrate terminal on that same node. Whether the kit's layout rules allow a body terminal other than the substrate there was not checked, and a well on A and B would add capacitance and leakage that the offset and modulator benches must see. Until the bridge changes, the model prints the supply_sensitivity stretch row unmet.
