# comparator: D crossing measured to the picosecond

The comparator timing bench drives the comparator from clkgen's clocks, with the bridge's DAC switches on D and DB, and measures the 50 % crossing of D after CLK rises for main inputs of 1, 10 and 300 mV of each sign. Two failures of the first bench deck are described here, because either would have hidden a real spread.

## Seven digits of a measure

The first deck measured the absolute times of the CLK and D crossings and subtracted them. The spread came out at exactly 10 ps or 0 ps. A `meas` result keeps seven significant digits, which is 10 ps at 19 us. The bench now measures each delay directly with `trig` and `targ`, so the seven digits apply to about 32 ns.

## Tolerance

With `chgtol=1e-15 trtol=1` and the default reltol, halving chgtol and reltol moved a D crossing by up to 14 ps, more than the spread itself (8 ps). In plain ngspice runs of the same deck, reltol 1e-4 and a 0.2 ns maximum step agreed within about 1 ps on every crossing. Those runs put every D crossing about 0.6 ns later than the runs under `signoff sim`, whose start-up file differs, with the same spread of under 2 ps, and the cause of that common shift was not found. The deck uses `reltol=1e-4`, and reruns the whole transient with chgtol and reltol halved. It prints the largest movement of a crossing as `tolerance_shift_ps` and fails when that exceeds 5 ps, because a spread below that cannot be told from the integration error.

## Result

At slow_cold the rising and falling D spreads are 0.71 and 0.59 ps, with a tolerance shift of 0.48 ps. The spread of D is set by the retiming flip-flop's CLKR edge, not by the comparator's resolution. D rises about 540 ps later after CLK than it falls, which is equal for every input and which the complementary DAC cancels to first order.

With D driven from the SR latch instead of the flip-flop (the planted fault tests/faults/circuit_d_from_latch.patch), D follows the resolution time and the spread is 350 ps.

## Run

`signoff sim signoff/sorbit.toml comparator_timing --corner slow_cold -j 2 --out build/blocks/comparator_timing`, schematic, and the same with the patch applied to a copy of the project.
