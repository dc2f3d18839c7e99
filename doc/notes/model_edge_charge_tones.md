# DAC edge charge near mu = 1/2

Each D edge leaves a charge error on C1 that the loop cannot tell from signal. The model adds it at every rising and falling edge, so the error of a conversion follows the number of edges in its window. Near mu = 1/2 the bitstream switches between runs of 0011 and of 01, with one and two edges every two clocks. In a model run 2e-6 from mu = 1/2 with 4 fC of charge on every edge in I(A) - I(B), the edge count of a 4999-clock window went from 3283 to 3709 between conversions, so the conversions spread far more than noise and quantization would make them. The spread stays within a fraction of a kelvin of the temperature where mu crosses 1/2, so the model adds that temperature to its grid for each reading.

## Result

The first edge deck started its D patterns 6 clocks after enable, before int1 had settled, and read -2.37 fC a pair at tt, 27 C and mu = 0.5, and at slow_cold several hundred fC. With 12 start-up clocks the same point reads -0.38 fC (18 clocks: -0.31 fC), and the deck now fails when A - B has not settled before its first window. The model bench on the final block decks (`signoff sim signoff/sorbit.toml model --corner C -j 1 --out build/blocks/final_C`, extracted int1 core) reads:

| Corner | Largest edge charge a pair near mu = 0.5 | resolution_mk simulated / card | readout_error_mk simulated / card |
|---|---|---|---|
| tt | -0.53 fC (-40 C) | 1.87 / 0.48 | 15.5 / 6.3 |
| slow_cold | -1.88 fC (-40 C) | 8.61 / 1.74 | 6.9 / 2.1 |
| fast_hot | 3.62 fC (85 C) | 1.60 / 0.89 | 54.5 / 18.7 |

The edge deck now starts from a quiet run and holds its windows near zero output difference (model_blocks_decks.md). At slow_cold and -40 C the twelve start-up clocks above had not settled, and the same model bench then reads (`signoff sim signoff/sorbit.toml model --corner C -j 1 --out /work/runs/model/C_final`, extracted int1 core):

| Corner | Largest edge charge a pair near mu = 0.5 | resolution_mk simulated / card | readout_error_mk simulated / card |
|---|---|---|---|
| tt | -0.63 fC (-40 C) | 1.51 / 0.39 | 10.8 / 4.9 |
| slow_cold | -0.91 fC (-40 C) | 3.15 / 0.68 | 3.8 / 2.4 |
| fast_hot | 2.94 fC (85 C) | 1.13 / 0.52 | 40.5 / 10.5 |

With the first table's runs, the resolution row failed at slow_cold under the simulated reading only, at the balance temperature, where the cold edge charge of about 2 fC a pair sets the spread. With the first edge deck the tt run read 9.45 and 2.47 mK, and its dict with the edge charge set to 0 read 0.72 and 0.25 mK.

With the bridge at tt and every int1 figure of the hand-written case, the edge charge alone set the resolution at the balance temperature as follows (build/loop/hybrid_tt.json with the charge replaced):

| Edge charge a pair, differential mode | 0 | 0.1 fC | 0.5 fC | 2 fC |
|---|---|---|---|---|
| resolution_mk_simulated | 0.78 | 0.75 | 2.04 | 8.16 |

The 5 mK row holds below about 1 fC a pair, and the 1 mK stretch row needs about 0.1 fC.

## Fix

None is in place. A DAC whose number of edges does not depend on the data (return-to-zero, or two return-to-zero halves) removes the count from the error, and a smaller charge a pair shrinks it. Both change the loop and go through a review of the plan first.

The edge bench also sees int1's finite gain, because its two D patterns move int1's output differently. At 82.7 dB, a difference of 0.1 V in the mean output over an 8-clock window is 2.2 fC of I(A) - I(B) (G T / A times 0.1 V times 8 clocks), and the model adds that leak again through the gain. The two were not separated here. The edge deck now puts the ones of both patterns at the same mean position and repeats the first window, which removes that leak, and each Rdac is drawn in two halves with 2 pF from the midpoint, which cuts the charge a pair to at most 0.36 fC (dac_edge_shaping.md).
