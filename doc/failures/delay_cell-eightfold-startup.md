# Eightfold ring silent in the start-up run with the 4 pF vtail filter

## Cause
With the eightfold delay cell and replica_bias as it was before its Rtail went to 250 Ohm and its Ctail to 4 pF, the blocks bench's start-up run at tt settled in 83.19 ns and the band step in 6.85 ns. With the same cell and the 250 Ohm and 4 pF filter, the ring did not start at band 7 and 0.3253 V. The differential output stayed under 1.5 mV peak to peak, and shrank from 1.5 mV at 100 ns to 0.23 mV at 200 ns, until the band step at 210 ns disturbed the bias. The ring then started and ran at full swing by 230 ns. The run found no crossing in its first phase, and the bench stopped with "label finish not found" from the deck's own control flow, so none of the blocks bench's rows was printed.

The shrinking output suggests that at the balanced bias point the ring's small-signal loop gain is close to or below one, and that the ring starts only from a large enough disturbance of the bias. The tuning points, which start from an unbalanced `.ic`, oscillate at the same bias. This was not run further.

A deck of the start-up run's disabled operating point converged at all five corners with the eightfold cell and the 4 pF filter. The same start-up deck, run by hand with the first delay cell and the 4 pF filter, lost its operating point at tt ("Transient op failed, timestep too small" at pll_en), so the first cell's start-up on that filter was not measured here. The bench's own handling of a failed operating point was not exercised in that run.

## Fix
None yet. The start-up must be measured with the present replica_bias, and the ring's small-signal gain at the balanced point checked, before the eightfold cell can be merged with it.

## Runs
The blocks bench at tt in a scratch copy of the repository after the merge that changed replica_bias, with the bench changes listed in the ring phase noise attempts. The operating point decks are the start-up deck of that run with `op` in place of the transient, and with the corner header swapped. The scratch copy and decks are not in the repository.
