# Loop: KLU slowed the whole loop fourfold at the tt preset

**Seen.** Loop bench at tt with `.option klu` on the whole-loop decks: run T
from the band search's preset (code 5, vctrl 0.769 V) had not finished when
signoff stopped the bench after 100 minutes (95 CPU-minutes in run T, 250
cycles asked for). An open-loop copy of the same deck run for 60 ns took
75 s with ngspice's default solver and more than 230 s with KLU (stopped
there). In the first timing, at code 6 and 0.974 V, KLU had been the faster,
29.9 s against 35.5 s for 40 ns.

**Cause.** Not traced: KLU's cost on this deck depends on the operating
point, while the default solver's does not (1.25 CPU-s a simulated ns at
both points, on the same loaded machine).

**Fix.** The whole-loop decks (runs T and B) use the default solver.
