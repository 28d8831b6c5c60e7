# KLU loses the spur deck's operating point and the whole loop's step

## Cause
In the clean-clone CI run of commit 0f8ab0a the blocks bench stopped at ss_cold in the spur part's run at N = 16 (`pump_ripple_n16`): KLU found no operating point after gmin stepping, source stepping and the transient operating point, with singular-matrix warnings on vbn_pump and bias_gen's and the pump's internal nodes. The runs at N = 12 and 14 of the same bench had converged. The loop bench stopped at ff_cold in its whole-loop open-loop run, where KLU took its step down to 5e-24 s at 53 ps, at the first reference edge. The same decks with the default solver ran through, the spur deck in its whole transient and the whole-loop run over its 7 ns (1771 time points, 13 s of CPU).

## Fix
Every bench run that KLU leaves without an operating point is made once more with the default solver (`spice_run.run`), which covers the spur deck and, in the same CI run, a mismatch seed of the pump bench at ff_cold under the pump's dummy switch fault, whose error kept that fault from being counted as caught. The loop bench's retry of a whole-loop run with the default solver now also takes a collapsed step. KLU stays first in both, as in the failure note on the whole loop's operating point with KLU.

## Runs
The two decks from that CI run's folders, run again by hand with KLU and with the default solver, then the clean-clone CI runs of commit 33453d1 (the pump fault's seed error) and of the commit after it.
