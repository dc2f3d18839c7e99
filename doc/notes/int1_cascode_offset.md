# int1: residual offset from the PMOS cascodes

The offset bench at tt with 30 mismatch samples reads 0.3 to 283 uV (sigma 76 uV, 18 samples over the 50 uV limit) with the choppers running. In each sample the virtual-ground difference is a clean square wave whose two halves differ by up to a few hundred microvolts, so the error is a static offset that the choppers do not remove, not a switching artefact.

The cause is the PMOS cascodes MPC1 and MPC2, which sit after the folding-node chopper. A Vgs error in one cascode moves its folding node, and the top current sources and the input pair convert that voltage into a current through their output resistance. In an earlier sizing (without MCA and MCB), widening MPC1 alone by 5 % (no other mismatch) gave 162 uV of unchopped offset. The same test on the output devices, the class-AB control pair, the sinks and the input pair gave 0 to 12 uV of unchopped offset (the sinks and the pair come out fully chopped). The NMOS cascodes contribute about 12 uV for a 5 % step by the same mechanism.

A partial fix is in place. NMOS cascodes (MCA, MCB) on the pair drains and longer top sources (4/3) lowered the 5 % sensitivity to 82 uV. The remaining path is the output resistance of the top sources, which have only about 0.3 V of headroom at 1.62 V.

The fix still to be made is to chop the cascodes as well, with a second pair of switches at the cascode drains (X1, X2 and Y1, Y2), or to cascode the top sources ahead of the chopper if the headroom allows it. Runs: `signoff sim -j 2 --out build/signoff/int1_offset_chopped signoff/sorbit.toml offset --corner tt`, and scratch runs with one device widened by 5 % and no mismatch.
