# int1 residual offset after the headroom redesign

With the folding sources in weak inversion and the first-stage gain back (doc/notes/int1_headroom_redesign.md), every offset sample ran at every corner, but the worst of 30 samples still read 16.6 uV at tt, 34.9 uV at slow_cold and 30.5 uV at fast_hot, and 23.9, 38.7 and 35.5 uV at 49.7 and 50.3 % duty (offset bench, extracted core of commit 6a984e1, `signoff sim signoff/sorbit.toml offset --corner tt,slow_cold,fast_hot`). The raw offset, taken from the two duty runs of each sample, had a sigma of 1.2 mV, about half of the old 2.2 mV.

## What the residual is made of

Runs at fast_hot on the schematic (15 mismatch samples each, `--schematic --samples 15`) split it:

| Variant | Residual sigma | Share that follows the raw offset |
|---|---|---|
| as drawn | 9.8 uV | slope -3.8e-3, correlation -0.44 |
| output chopper switches at half width | 9.9 uV | unchanged |
| input chopper switches at half width | 9.9 uV | unchanged |
| input pair back at 20/1 (raw sigma 1.85 mV) | 9.1 uV | slope -2.2e-3 |
| MNA, MNB at four times the area | 12.2 uV | slope -6.7e-3 |
| ideal chopper phases in place of clkgen | about 9.5 uV | not compared, the mismatch draws move |

Most of the residual does not follow the raw offset, and neither chopper's switches set it. A 1 mV source in series with MON1's gate moved the input offset by 1.2 uV. The output chopper switches the capacitance of the cascode drains DP1, DP2, DN1 and DN2 between X1 and X2 (and Y1 and Y2) at every chop, which is a switched-capacitor resistor of about 1/(4 C f) between them. The DC difference between X1 and X2 that the output stage's own mismatch needs then draws a DC current from the first stage, and that current needs an input offset of about C f dV / gm1.

## Changes

- The output devices and the class-AB pair at four times their area: MOP 2/2, MON 4/1, MABN 4/2 (same W/L) and MABP 8/1 (twice the width, because a longer MABP runs out of headroom under VBPAB at slow_cold). Their replicas follow. The residual sigma fell from 9.8 to 5.8 uV on the schematic at fast_hot. The sensitivities to 1 mV on MON, MOP, MABP and MABN are now 0.77, 0.24, -0.45 and 0.46 uV.
- The Miller capacitors at 23 x 23 um (1.1 pF), because the larger output gates cost phase margin: differential 85.2, 70.7 and 83.1 deg on the schematic at tt, slow_cold and fast_hot.

## The layout's own offset

Without mismatch (`MC_MM_SWITCH=0` in a copy of a sample's deck), the extracted core read +5.9 uV at tt, -1.8 uV at slow_cold and +11.8 uV at fast_hot, where the schematic reads about -1 uV. A femtofarad more between a phase and one chopper node moved the offset by about 9 uV (DP1, DN1), 14 uV (FA, NA) and 114 uV (GP), and coupling from the Miller zero nodes into NA (13 fF against none on NB) by about 6 uV. The track order of the layout script, sorted by the mean position of each net's terminals, gave the two halves different neighbours. After the output-stage change the layout's own offset read -11.0, -18.6 and -4.2 uV.

Fix: the layout script places the nets in mirror pairs. A net and its mirror image whose terminals lie on opposite sides of the axis share one track (ZX, ZY, DN, DP and OUT), other pairs lie side by side between nets that carry no signal (NA and NB between ENAB and CT, DA and DB between CT and VSS), and the PMOS chopper nodes take the tracks nearest the PMOS row, so that no DP vertical crosses a phase track. The layout's own offset then read +4.0, +1.5 and +5.8 uV.
