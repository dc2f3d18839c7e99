# int1 core: an extraction with merged units fell into int1's second DC state

The drawn int1 core extracts to 112 transistors where its schematic has 66 instances, because each unit of the input pair and each finger of the current sources is a device of its own. A project extraction was tried that merges the devices sharing every terminal and size (Magic's `ext2spice merge conservative`, from the GDS flattened as the sign-off extracts it) into 66 devices, each with `mult` equal to its `m`, since the kit's mismatch scales with 1/sqrt(w l mult). Its parasitic capacitance equalled the sign-off's own extraction to 0.1 fF per net pair (1,280.8 fF in all), and nets that only capacitors reach (the dummies' poly) were tied to VSS through 1e15 ohm, as the sign-off's own netlist does. LVS matched and the core's configuration passed with it.

The int1_loop bench at slow_cold then failed its operating-point check. ngspice's gmin and source stepping both fail on this deck, and its transient fallback settles in a second DC state of int1: outputs at 1.6 mV, inputs at 0.65 V, X1 at 1.09 V and Y1 at 1.07 V (against 0.89 and 0.56 V in the working state). The sign-off's own netlist reaches the working state by the same fallback, and the same devices and capacitors in another order or merged do not. Nodesets of the outputs at VDD/2 sent the sign-off's own netlist into the second state too. The loop bench's operating point is therefore a matter of the solver's path, not of the circuit, and the int1 core holds a second stable DC state at slow_cold that a bench with its choppers held can land in.

The merged extraction saves about 4 % of a converter run (46 of about 410 devices, the core's share of the device evaluation being 12 %), so it was dropped and the sign-off's own extraction stays. The second DC state goes with the CMFB repair of int1: the start-up bench shows the converter reaching its working state from all nodes discharged, but the loop bench cannot tell the two states apart without a deterministic start (for example a short transient from EN in place of the operating point).
