# Scaled chain loses the disabled operating point

## Cause
The blocks bench's start-up run takes its operating point with pll_en low, where the bias core, the replica's amplifier and follower, vtoi's force amplifier and the ring's tails are off and many of their nodes are held only by leakage. With the isum chain and the tail reference scaled eightfold (jitter attempts 1 and 2), that point was lost at some corners. Gmin stepping, true gmin stepping and source stepping all ended with every node at NaN, and the transient could not start. Which corners failed changed with small edits anywhere in the chain, so no single device was found to be the cause.

The point was cut from the start-up deck at tt (band 7, 0.3253 V) and run with each corner's header. A 0 means it converged.

| Cells | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| former design | 0 | 0 | 0 | 0 | 0 |
| scaled, force amplifier at its former size (commit dec9137) | 0 | fail | fail | 0 | fail |
| scaled, amplifier scaled, replica bias held off while disabled (commit 5670dd8) | 0 | fail | fail | fail | 0 |
| as 5670dd8, with vbp held at vss while disabled | 0 | fail | fail | 0 | 0 |
| as 5670dd8, with vbp held and a vbn detector that holds vtoi's amplifier output low | | fail | fail | | |
| as 5670dd8, with the vbn detector alone | fail | fail | fail | fail | 0 |
| as dec9137, with vbp held at vss while disabled | 0 | fail | fail | 0 | 0 |
| scaled fourfold instead of eightfold, amplifier scaled, replica bias held off | 0 | 0 | fail | 0 | fail |

The former design's entries at tt, ff_cold and ff_hot come from its last blocks runs, which passed the start-up run at every corner. The others are from the cut deck. At tt, before the replica's bias was held off, the point failed with vtoi's force amplifier at two, four or eight times its size and converged only at its former size.

## Fix
No fix was found within the time of this work, so the chain's cells are as before. The clamps in the table make the disabled state better defined and are worth keeping in a later try, but each must be checked with the start-up run's operating point at all five corners and with the bias chain deck, which also lost 4 of its DC sweeps at ff_cold with commit 5670dd8.

## Runs
The blocks bench through `signoff sim` at tt on commits b9e3828 (failed at this point), dec9137 and 5670dd8 (both met every row), and at ff_cold on commit 5670dd8 (failed at this point). The cut operating point deck and the clamp variants were run by hand on copies of the cells. They are not in the repository.
