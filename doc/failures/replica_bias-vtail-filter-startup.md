# replica_bias's stiffer vtail filter breaks the start-up run

## Cause
Lowering Rtail from 2 kOhm to 250 Ohm (Ctail 0.5 pF to 4 pF) to take its thermal noise off vtail made the blocks bench's start-up run lose its disabled operating point at tt: gmin stepping, true gmin stepping and source stepping all failed, though the same deck converged at the other four corners and Rtail carries no DC current. At 125 Ohm and 8 pF the operating point converged at every corner, but the ring, started from its balanced bias point by pll_en, did not build up its swing within the run's 210 ns at tt and ss_cold. The eightfold delay cell showed the same on the 4 pF filter. The ring's start-up from balance therefore depends on how stiff vtail is, and its small-signal loop gain at the balanced point has not been measured.

## Fix
None kept. Rtail and Ctail are back at 2 kOhm and 0.5 pF, the trials are attempt 4 of the jitter attempts, and the start-up margin is on the pending list (ring-startup-margin).

## Runs
The blocks bench's start-up deck at tt from commit 7d2e0e3, with the control block cut to the operating point and each corner's header swapped in, for 2 kOhm, 1 kOhm, 500 Ohm, 250 Ohm and 125 Ohm, and the full start-up transient with 125 Ohm and 8 pF at tt, ss_cold and ff_hot. The decks are not in the repository.
