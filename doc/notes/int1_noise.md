# int1: thermal noise above 20 nV/rtHz

A .noise run of int1_core alone at tt, with the chopper held in PH1 and the input driven from an ideal source at VDD/2, gives 29 nV/rtHz differential at 1 MHz and 35 nV/rtHz at 100 kHz, against a budget of 20 nV/rtHz. ngspice has no periodic noise analysis, so these figures are estimates for the chopped amplifier and include the flicker noise that chopping would move out of band (160 nV/rtHz at 1 kHz).

At 1 MHz the input pair gives about 19 nV/rtHz of it. The 2 uA branch sinks (MNA, MNB) come next, near 16 nV/rtHz, because they have only 0.2 V of headroom and so a high gm for their current, followed by the top sources (about 9 nV/rtHz), the CMFB-controlled sources (about 6 nV/rtHz) and the input chopper switches (about 5 nV/rtHz). The contributions were read from a scratch .noise run at 1 MHz, on the sizing before the pair cascodes were added.

The fix that fits the power budget moves current from the folding branches to the pair: a 14 uA tail and 1 uA branches, with the CMFB share of the top sources cut to 1 uA. An estimate from the same breakdown gives about 20 nV/rtHz. The bias branches can drop to 0.5 uA to pay for it, because the cell already draws 32.6 uA (59 uW at 1.8 V) against a 55 uW budget. This has not been simulated.

Halving the VBN, VCN and VCP branches to 0.5 uA (MPN, MNREF, MPCN and MNCP at 1/2, MNCN at 0.42/12, MPCP at 0.5/4) removes 1.5 uA, about 2.7 uW, but it lowered the differential phase margin at slow_cold from 76 to 66 degrees (`signoff sim -j 2 signoff/sorbit.toml int1_loop --corner slow_cold`), so it was not kept. The core draws 58.2 uW at tt and 1.8 V in a scratch operating point of the offset deck with the chopper held in PH1.
