# Start-up run from a supply ramp loses its step

## Cause
The start-up run now starts with every node at 0 V (`uic`) and ramps the supply. Three ways of running it stopped with "Timestep too small".

With the step left free while the circuit is disabled (`set nostepsizelimit` until just before pll_en, which ngspice reads again when a paused run resumes), a 1 us ramp stopped at tt at 0.47 us, where the disabled isum node rose from 0.10 V to 0.21 V in one 35 ns step. It stopped the same way with `stop` breakpoints every 10 ns, with `trtol=1` and with `reltol=1e-4`.

On the merged cells, with a 20 ns ramp and pll_en at 24 ns, the run stopped at ff_cold 12 ps into pll_en's 20 ps edge. On the cells as drawn, with a 10 ns ramp and pll_en at 12 ns, it stopped at ff_cold at the same point of the edge, although tt, ss_hot and ss_cold ran. The same deck ran at ff_cold with the edge at 100 ps, or with the 20 ps edge at 30 ns.

## Fix
The ramp runs at the run's own step, so it is 10 ns long. pll_en's source rises over 100 ps, and with that edge the merged cells ran at ff_cold too (63.80 ns start-up and 10.60 ns band step, as on the cells as drawn), so the run takes the merged cells. The start-up and band step came out the same to 0.01 ns at tt and ss_hot with the 20 ps and the 100 ps edge, and within 0.02 ns at ss_cold.

## Runs
Scratch decks cut from the blocks bench's start-up deck, with the corner headers of that bench, and the blocks bench through `signoff sim` at tt, ss_hot, ss_cold and ff_cold with the 20 ps edge (commit 9660da5), at every corner on commit 4db288b (100 ps edge, cells as drawn) and at every corner on commit b95f14d (merged cells). Each ran before its commit was rebased onto later work, none of which reaches the start-up run's deck. The scratch decks are not in the repository.
