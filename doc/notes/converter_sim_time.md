# Converter transient too slow for CI

The first whole-converter transient (bridge, readout and two replica bridges at tt) ran at about 140 time points and 8 s of CPU a clock, so a 460-clock modulator run would have cost about 50 CPU minutes. CI repeats that run at every corner and temperature.

Three causes were found by timing short runs of the same deck with ngspice's `rusage`:

| Cause | Fix |
|---|---|
| clkgen made its 20 ns retiming delay and its non-overlap gaps from 82 kit delay buffers, 609 of the 833 transistors of the converter, each with its own edges | RC delays (xhigh_po and MIM) squared by kit gates, 122 transistors |
| every bridge arm was 5 or 7 series xhigh_po units, 72 behavioural resistor bodies with the replicas, which cost as much as the other 400 transistors | one body per arm in the schematic (units stay a layout matter) |
| trapezoidal steps around the edges were bounded by the default charge tolerance of 0.01 pC | `.option chgtol=1e-13` in the converter decks, which is 0.1 pC against the 18 pC of DAC charge a clock |

A 40-clock run at tt then took about 60 s of CPU for the transient, 1.5 s a clock, with the trapezoidal rule damped slightly (`xmu=0.45`, see comparator_retiming_capture.md).

Gear integration was tried too and ran faster still, but it kept the kit's dfrtp_1 flip-flops of the EN synchroniser from capturing a high D for about 30 clocks, so the converter stayed disabled for 60 us after EN. The same deck with trapezoidal integration captured on the second clock edge, as clkgen was designed. Gear is therefore not used in any converter deck.
