# Bench control blocks that measured nothing

The first startup and power runs printed no figure. In ngspice's control language, `>` and `<` on a `let` or `if` line are read as output and input redirection, so the start-up window masks and the settle comparisons were never evaluated (ngspice said "ambiguous output redirect"). The comparisons now use `gt` and `lt`, and so does the operating-point guard of the converter decks, whose `> 2.5` had silently become a redirection. The power deck computed its averaging window with `let` before `tran`, and those vectors are not visible in the transient's plot, so both measures found nothing. The window is now a `.csparam`, which every plot sees. In the ends deck, `.if` inside the bench-bridge subcircuit broke parameter substitution in the kit models ("Undefined parameter"), so the trim resistors on both sides are always placed and the unused pair gets a long body through a ternary expression.
