# int1: thermal noise above 20 nV/rtHz

A .noise run of int1_core alone at tt, with the chopper held in PH1 and the input driven from an ideal source at VDD/2, gives 29 nV/rtHz differential at 1 MHz and 35 nV/rtHz at 100 kHz, against a budget of 20 nV/rtHz. ngspice has no periodic noise analysis, so these figures are estimates for the chopped amplifier and include the flicker noise that chopping would move out of band (160 nV/rtHz at 1 kHz).

At 1 MHz the input pair gives about 19 nV/rtHz of it. The 2 uA branch sinks (MNA, MNB) come next, near 16 nV/rtHz, because they have only 0.2 V of headroom and so a high gm for their current, followed by the top sources (about 9 nV/rtHz), the CMFB-controlled sources (about 6 nV/rtHz) and the input chopper switches (about 5 nV/rtHz). The contributions were read from a scratch .noise run at 1 MHz, on the sizing before the pair cascodes were added.

The fix that fits the power budget moves current from the folding branches to the pair: a 14 uA tail and 1 uA branches, with the CMFB share of the top sources cut to 1 uA. An estimate from the same breakdown gives about 20 nV/rtHz. The bias branches can drop to 0.5 uA to pay for it, because the cell already draws 32.6 uA (59 uW at 1.8 V) against a 55 uW budget. This has not been simulated.

Halving the VBN, VCN and VCP branches to 0.5 uA (MPN, MNREF, MPCN and MNCP at 1/2, MNCN at 0.42/12, MPCP at 0.5/4) removes 1.5 uA, about 2.7 uW, but it lowered the differential phase margin at slow_cold from 76 to 66 degrees (`signoff sim -j 2 signoff/sorbit.toml int1_loop --corner slow_cold`), so it was not kept. The core draws 58.2 uW at tt and 1.8 V in a scratch operating point of the offset deck with the chopper held in PH1.

## Flicker noise after the output choppers

The output choppers (the PMOS switches between DP1, DP2 and X1, X2 and the NMOS switches between DN1, DN2 and Y1, Y2) chop only what comes before them. The class-AB pair, the output devices, the Miller zero resistors and the CMFB sense resistors sit after them, so their flicker noise reaches the input unchopped. The model used to drop every flicker term of the core, and it now keeps these.

The model splits the core by the terminal nets of the netlist it simulates, because the extracted core names its devices X0, X1 and so on. A transistor is after the choppers when either diffusion or its gate lies on X1, X2, Y1, Y2, OUTP or OUTN, unless it is a switch between those nets and DP1, DP2, DN1 or DN2. A resistor is after the choppers when its chain of extracted segments reaches one of those nets. The bias cell and every other core device keep only their thermal noise. The class-AB bias (VBPAB, VBNAB and their diode stacks) is left with the chopped devices, because its noise is common to both halves. Its flicker, referred to the input, read below 1e-5 nV/rtHz at 10 Hz in a scratch sweep at fast_hot and 85 C with the chopper held in PH1.

The int1 .noise run now sweeps 1, 10, 100 and 1000 Hz. The white density is still taken at 1 kHz, and the flicker of the devices after the choppers is kept at all four points for each temperature, both chopper phases averaged. The loop draws this flicker noise from its own generator for every noise stream, shaped by the spectrum interpolated in log-log between the points, over eight times the run's length so that the conversions also see the drift below the run's lowest frequency. The white draws are unchanged. The flicker is steeper than 1/f, because the lvt devices after the choppers fall as f^-1.17, so a single 1/f line was not used.

In model bench runs on the extracted core, the flicker after the choppers reads 19.2 nV/rtHz at 10 Hz at fast_hot and 85 C (3.8 at 27 C and 1.8 at -40 C) and 2.1 nV/rtHz at tt and 27 C (5.9 at 85 C), against 28.3 and 27.6 nV/rtHz of int1's white noise and 42.8 and 42.1 nV/rtHz of bridge noise at the same points. The bench figures, each from one seed:

| Corner | Resolution before, simulated / card | Resolution after, simulated / card | Run folders |
|---|---|---|---|
| fast_hot | 1.152 / 0.431 mK | 1.111 / 0.427 mK | /work/runs/model/d5/before_fast_hot, after_fast_hot |
| tt | 1.552 / 0.386 mK | 1.575 / 0.381 mK | /work/runs/model/d5/before_tt, after_tt |

The runs were `signoff sim signoff/sorbit.toml model --corner fast_hot -j 1` and the same at tt (2.5 to 2.8 CPU minutes each). The changes are within the spread of one seed of 30 conversions, because the flicker is small against the white noise in the band. Six seeds of the fast_hot blocks at 85 C read 1.187 mK (simulated) and 0.440 mK (card) without the flicker and 1.218 and 0.432 mK with it, and ten times the flicker reads 1.322 and 0.466 mK.
