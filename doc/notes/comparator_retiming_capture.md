# Retiming flip-flop captured the wrong level in simulation

With the comparator retiming in one dfxbp_1, a 40-clock converter run at tt, 27 C still lost the loop after ten clocks: the latch decided correctly every clock, but the flip-flop's Q fell at a CLKR rising edge while its D had been high for a whole clock, and then followed the wrong level until int1 ran into its rail. The same flip-flop, clocked from a bench source, captured correctly in every case tried.

Saving the flip-flop's inner nodes showed the cause. After each CLK edge (a breakpoint of the bench source) the solver's step had grown to about 4 ns by the time CLKR rose, so the step crossed the whole CLKR edge. Within it the master latch node flipped from 0 to 1.74 V, a wrong but valid state of the latch. A breakpoint grid of 2 ns over the CLKR window, a charge tolerance ten times tighter, and a sharper CLKR edge each left misses. A 0.25 ns grid removed them at 2.6 times the run time, and so did slight damping of the trapezoidal rule (`xmu=0.45`) at no cost, which points to the rule's point-to-point ringing after the long step.

The converter decks use `.option chgtol=1e-13 xmu=0.45`, which still leaves misses in whole 460-clock runs: 13 of 400 clocks at tt and 27 C, none at 85 C, 95 at -40 C, 75 at slow_cold and 90 at fast_hot. At -40 C one miss even showed D equal to DB for a clock. The bitstream post script counts every clock where D equals DB, or differs from BS or from the comparator latch's decision, as `retiming_misses`, and project row retiming holds that count to zero, so the misses stay on the pending list until the retiming simulates cleanly. The function rows judge the average with the misses in it.
