# int1 headroom and CMFB sense redesign

At fast_hot the PMOS half of int1's folded cascode has one Vsg of the output PMOS (about 0.5 V) for the folding source, the cascode and the chopper switch. The folding sources ran in strong inversion (Vdsat 0.24 V) and the cascode at Vdsat 0.15 V, so MPC1 sat in triode (headroom bench on the drawn core of commit 8010cb2: -8.6 mV at fast_hot, -4.7 mV at ff, 85 C, 1.62 V).

## Changes

| Device | Before | After | Why |
|---|---|---|---|
| MPA, MPB | 4/3 x5 | 8/3 x6 | weak inversion, Vdsat 0.15 V at fast_hot; the CMFB sources carry the rest |
| MCT | 2/2 x2 | 2/2 x4 | the CMFB's range spans the bias mirrors' mismatch at slow_cold |
| MPREF and every IREF mirror | 2/2 | 8/2 | same current density as MPA, so the ratios hold |
| MPCA, MPCB, MPS, MPR | 2/2 | 8/2 | weak inversion like MPA |
| MPC1, MPC2 | 8/1 | 24/1 | Vdsat 0.1 V at fast_hot |
| MPCP | 0.5/2 diode from VDD | 12/1 diode from RCP | at the cascodes' current density |
| RCP | none | high_po 0.35/204, about 200 kohm | puts the folding nodes about 0.2 V below VDD at tt, from the PTAT current of the VBN mirror, so the offset follows kT/q like the Vdsat of the weak-inversion sources |
| MNC1, MNC2 | 2/1 | 4/1 | Vdsat 0.1 V at fast_hot |
| MNCN | 0.42/6 | 0.6/6 | lowers VCN so NA keeps its margin with the wider cascodes |
| M1, M2 | 20/1 | 40/2 | four times the area for the raw offset |
| Miller capacitors | 16 x 16 | 23 x 23 | the larger pair's drain pole, then the larger output gates |
| MOP, MON, MABP, MABN | 1/1, 2/0.5, 4/1, 2/1 | 2/2, 4/1, 8/1, 4/2 | their mismatch reaches the input through the output chopper (doc/notes/int1_offset_residual.md) |
| RS1, RS2 (schematic operating point, chopper held) | high_po 0.35/272, 270 kohm | xhigh_po 0.35/2340, about 17 Mohm, one serpentine each | 0.050 uS on each output against 0.71 uS of the output devices at slow_cold (1/14), 0.058 against 1.09 uS at tt (1/19) |
| CS1, CS2 | none | MIM 7 x 7, 0.1 pF | bypass the sense above about 100 kHz, bottom plate on the output |
| RLINK | none | high_po 1/10, about 4 kohm | joins the sense node CMS to the CMFB pair's gate CMG; int1_loop opens the common-mode loop across it |

## Failures on the way

- The first cut scaled MPA to 16/3 x5 with its references at 8/2. In weak inversion the mirror ratio followed W/L more closely than before, MPA rose from 5.6 to 7.0 uA at tt, and the CMFB had to switch MPCA off at slow_cold and at ss, -40 C, 1.98 V to absorb it. The common-mode loop lost its range there. Fix: MPA at 8/3 x8 (ratio 2.67), which gives back the 5.5 uA at tt.
- Wider cascodes alone moved the folding node up, because a diode in strong inversion set VCP: at fast_hot MPC1 still read -10 mV. Fix: the VCP diode at the cascodes' current density, offset from VDD by RCP.
- With the pair at 40/2 the differential phase margin fell to 52.8 deg at slow_cold on the schematic (pair drain pole). Fix: Miller capacitors of 20 x 20 (65.1 deg on the schematic, 62.6 deg extracted), and 23 x 23 once the output devices grew (70.7 deg on the schematic, 69.2 deg extracted).
- The model's transfer deck ramps A - B up to a probe span of 5 mV and looks for 16 uA of output current after the first 1 % of the ramp. With the restored gain int1 passes 16 uA at about 60 uV at tt, so the current was past the limit before the search began and the model stopped. Fix: a probe span of 2 mV.
- int1_loop opened the common-mode loop by a current across each sense resistor, which is a series voltage only for a plain resistor. With the bypass capacitor in parallel it is not, so the link resistor RLINK now carries the break.
- A one-segment RLINK puts both of its terminals on one x, and their metal2 verticals clashed in the layout script. Fix: two segments of 5 um.
- The sense resistors were first drawn as 60 kit segments of 38 um each, which the extraction gives as 120 xhigh_po devices, each a behavioural body. A converter run then took about 2.5 times its CPU time (the offset deck 15.1 s against 6.0 s with the same resistors as linear elements), which would have put the sign-off past its 300 CPU minutes. Fix: each sense resistor is one serpentine of 60 runs in the layout script, which the extraction gives as one device (l = 2340.36 um); the heads stand lower and the end runs further out, so that the implant around each head clears the guard ring and the bridges.
- The split DAC resistors left the bridge's nodes between xhigh_po bodies, and the first Newton iteration of the converter's operating point overflowed in their body expression at fast_hot, 85 C, and in the comparator timing bench at two crossing corners. ngspice recovered, but the sign-off fails a run whose log holds an error. Fix: start values for the bridge nodes in modulator.sp and comparator_timing.sp.
- In the CI run of commit 873179e, sample 14 of the offset bench at slow_cold stopped at the bench's own bias check. The CMFB had switched MPCA off and the outputs still sat 114 mV under VDD/2 (CMS 0.699 V against VCM 0.811 V). With MPA at 8/3 x8 the nominal MPCA current at slow_cold was 0.8 uA, 29 % of the CMFB's range, and MNREF, MPN and MPREF each move every NMOS or every PMOS source together, so their mismatch moves the current that the CMFB must make up. This is the cause of the slow_cold samples that stopped at the bias check before the redesign too: the CMFB, not the check's threshold. MPA at x7 (MPCA 1.4 uA of 2.8 uA at slow_cold) then left sample 7 stopped the other way, the CMFB at the top of its range and the outputs 100 mV high. Fix: MPA at x6 and the CMFB tail at x4, which puts MPCA at 1.9 uA of 5.6 uA at slow_cold, 3.3 of 8.5 uA at tt and 5.0 of 12 uA at fast_hot on the schematic. A 4/4 MNREF, tried for less mismatch, changed the NMOS mirror ratio through its length (the sinks fell by 38 % at slow_cold) and was dropped.
- The model's noise deck closes int1's DC loop through 20 Mohm, and at slow_cold, -40 C its operating point fell into int1's second operating point (outputs at 1.7 mV, inputs at 0.37 V), so the noise read 4.6e-10 V^2/Hz and the model stopped on a loop parameter that was not a number. Fix: start values at mid supply for int1's inputs, outputs and CMFB nodes.
- The same CI run failed eight runs on an error line in the log: the body expression of an xhigh_po resistor (in the bridge's DAC halves, and once in the int1 sense resistor) overflowed while gmin stepping searched for the operating point of a deck whose bridge floats with EN low. ngspice recovered each time, but the sign-off fails a run whose log holds an error. Fix: `.option rshunt=1e12` in every deck that holds an xhigh_po body, which ties each node to ground through 1 Tohm. It moved the power-down current at fast_hot from 0.4915 to 0.4935 uA and the supply power not at all.
- The modulator deck's first check of the DAC midpoints read vectors that its save list left out, so every modulator run of the CI run of commit 1b5509e stopped on an error. With them saved, the explicit operating point at slow_cold still found the false point (a midpoint at 396 V) in the CI run of commit d947293. Fix: the midpoints are saved, held at VSS by initial conditions (benches/bridge_start.inc, shared with the power decks) and checked at the transient's first point.
- Scratch decks of this work first ran without ngspice's hsa compatibility mode, which the sign-off sets. The comparator's hvt models then fail their parameter check at -40 C. Scratch decks need `set ngbehavior=hsa` in a .spiceinit beside them.

## Figures

Extracted core of commit 586a075 (`signoff sim signoff/sorbit.toml int1_loop headroom --corner tt,slow_cold,fast_hot`, run folder loop2): phase_margin_dm 81.0, 69.2 and 76.6 deg at tt, slow_cold and fast_hot, phase_margin_cm 83.1, 77.1 and 81.8 deg, smallest saturation margin 104.5, 88.7 and 86.4 mV. The CI run gives the final figures at every corner (README).

## Left alone

The class-AB bias replica XMNAB sits at Vds 48 mV at slow_cold (VBPAB two Vsg below a 1.62 V supply). The output stage's quiescent current still follows its replica ratio there (1.53 uA against 1.55 uA before), and the held gain is 109 dB on the schematic.
