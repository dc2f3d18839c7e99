# int1: residual offset from the cascodes

The output choppers of int1_core sit at the drains of the PMOS cascodes (MPC1, MPC2) and of the NMOS cascodes (MNC1, MNC2), where the branch currents enter the class-AB nodes X and Y. The top sources, the folding nodes, both cascode pairs and the sinks are therefore inside the chopped path, and only the class-AB control, the output stage and the CMFB see the unchopped signal.

## What was seen

With the output choppers at the folding nodes (FA, FB to the PMOS cascode sources) and between the NMOS cascodes and the sinks, the offset bench at tt read a worst residual of 283 uV over 30 mismatch samples, with 18 samples over 50 uV. A 1 mV gate step on one device, with no other mismatch, gave these residuals (scratch copies of the offset deck, tt, choppers running):

| Device | Residual per mV, old placement | Residual per mV, cascode drains |
|---|---|---|
| MPC1 (PMOS cascode) | 27 uV | below 0.01 uV |
| MNC1 (NMOS cascode) | 3.8 uV | below 0.01 uV |
| MABN1 (class-AB control) | 0.41 uV | 0.45 uV |
| MON1 (output NMOS) | 0.54 uV | 0.61 uV |
| MABP1 (class-AB control) | 0.27 uV | 0.31 uV |
| MOP1 (output PMOS) | 0.26 uV | 0.20 uV |
| MSI1 (input chopper) | 0.10 uV | 0.10 uV |
| MPA, MPCA, MCA, M1, MNA | below 0.01 uV | below 0.01 uV |

## Cause

A cascode's Vgs error moves its source, and in the old placement that source was the folding node, which is never chopped relative to the cascode. The top sources sit close to triode at tt (MPA has 0.25 V across it against a saturation voltage of 0.18 V), so the folding node has about 3.7 uS to VDD (MPA 2.7 uS, MPCA 1.0 uS). That turns 1 mV of cascode error into about 3.7 nA, which is 30 uV at the input through the pair's 113 uS. The headroom between VDD and the output PMOS gate is only one Vsg of MOP (0.46 V at fast_hot), so the top sources cannot be given enough voltage to fix this through their output resistance.

## Fix

The choppers were moved to the cascode drains, so a cascode error is modulated like any other error of the first stage. The chopped node is now a high-impedance one, but X and Y differ only by the small signal that drives the output stage, so the switched capacitance costs no gain. A 100 nA differential current into the offset bench's virtual grounds gives 84 dB from virtual ground to output with the choppers running and 80 dB with them held in PH1 (79 dB for the old placement).

The class-AB control devices were the largest of what remained. MABP1 and MABP2 went from 2/0.5 to 4/1, and MABN1 and MABN2 from 1/0.5 to 2/1, with their replicas MPR2 and MNR2 sized the same, which halves their Vth spread. The residual then rests on these devices and the output pair, about 0.2 to 0.6 uV for each mV.

## Results

Schematic figures at tt unless a corner is named, from the runs listed below. The first column is the same runs on the old placement.

| Figure | Before | After |
|---|---|---|
| Residual offset, worst of 30 | 283 uV (18 over 50 uV) | 14.2 uV (none over 50 uV) |
| Residual offset, sigma of the signed value over 30 | | 5.2 uV |
| Raw offset with the chopper held in PH1, sigma of 30 | 2.2 mV | 2.2 mV (worst 4.7 mV) |
| Residual at a CLK duty cycle of 49 % and 51 %, worst of 10 | 184 and 262 uV | 91 and 98 uV |
| Differential phase margin, tt, slow_cold, fast_hot | 86.5, 85.5, 78.9 deg | 84.4, 76.2, 75.3 deg |
| Common-mode phase margin, tt, slow_cold, fast_hot | 72.4, 74.1, 69.9 deg | 72.0, 72.2, 69.5 deg |

The duty-cycle term is the raw offset leaking through unequal chop phases, up to 95 uV for each percent of duty error in these 10 samples. The residual stays within 50 uV only while the CLK duty cycle is within about 0.35 % of 50 %, and the 20 uV target needs the raw offset or the duty error made much smaller.

## Runs

- `signoff sim -j 2 signoff/sorbit.toml offset --corner tt` for the residual over 30 samples.
- `signoff sim -j 2 signoff/sorbit.toml offset --corner tt --at hold=1` for the raw offset.
- `signoff sim -j 2 signoff/sorbit.toml offset --corner tt --samples 10 --at duty=0.49,0.51` for the duty-cycle sensitivity.
- `signoff sim -j 2 signoff/sorbit.toml int1_loop --corner tt`, then slow_cold and fast_hot, for the phase margins.
- Scratch copies of the offset deck with one gate stepped by 1 mV and no mismatch, for the table above.
