# D and DB not complementary

The first converter runs at tt settled at a bitstream average of 0.273 against an ideal of 0.506, with the virtual grounds held to 1.8 mV. Saving D and DB showed both low for whole clocks, so both DAC switches connected their Rdac to VDDB and the DAC gave no differential current in that state.

The retiming used two dfxtp_1 flip-flops, one on each output of the NAND SR latch. The latch's operating point is its metastable point (Q = QB = 0.80 V), where it stayed for three clocks after enable because the loop's inputs were still zero, and both flip-flops captured a 1. Later a decision that was slow to resolve, or a ringing latch output, let the two flip-flops capture inconsistent levels too. In silicon the same happens whenever the latch is still undecided at the CLKR edge.

The fix has two parts. The comparator retimes the latch's Q in a single dfxbp_1, whose Q and Q_N drive D, DB and BS, so that even an undecided latch gives complementary DAC states. The converter decks give the latch a state by `.nodeset`, as a die's mismatch does. The bitstream post script now fails a run in which D and DB agree, or D differs from BS, at any sampling edge of the measured window.

The six-NAND flip-flop that later replaced the dfxbp_1 keeps this property (comparator_retiming_flip_flop.md).
