# Quantization line of the model

The noise budget takes the quantization error of a 10 ms conversion as the rms of (e[n] - 2e[n-N] + e[n-2N])/N^2 with N = 2500 and an error e of rms 0.5, which is 0.319 mK on the simulated sensitivity of 0.615e-3/K. The model gives about 0.19 mK there.

## Cause

For the second-order loop with the comparator on y2 + 1.5 y1, the conversion error is exactly the second difference of the double sum of mu - D over the sinc2 window, and that sum is the state x2 + x1/2. Its rms is 0.31 to 0.33 away from mu = 1/2 (ideal loop, 100,000 clocks at mu = 0.47, 0.5123, 0.5346 and 0.61) and 0.25 next to it, not 0.5. The line of the budget therefore overstates quantization by about 1.6 times.

Run without noise, with an ideal int1 and the hand-written case tests/cases/model_blocks_tt.json (mu = 0.5 at 27 C as simulated), the model reads 0.184, 0.185 and 0.191 mK at -40, 27 and 85 C. That result comes from the model, and from no simulation of the blocks.

## What was done

The budget line stays as a conservative bound. The unit test that holds the noise-free model to 0.319 mK within 20 % is kept as an expected failure, listed with the reason above. A second test holds the same run to the quantization of the ideal loop at the same operating points, within 20 %.

Without noise, the loop's idle tones near mu = 1/2 spread single conversions by 0.5 to 1 LSB of the sinc2 code, so a noise-free figure at one temperature depends on the exact operating point. The model figures are therefore always taken with the noise of the block simulations.
