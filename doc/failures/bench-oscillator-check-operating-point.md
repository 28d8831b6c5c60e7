# Check on the cells as drawn misses its operating point

## Cause
Every oscillator's first point is measured again on the cells as drawn, and the two must agree. The check ran once with source stepping only, and a missed operating point ended the bench, while the points themselves are rerun with gmin stepping. With the rebuilt drift tracker the tracking bench at ss_cold stopped there: band 0 at the low tap (0.1928 V) found its operating point on the merged cells, but on the cells as drawn source stepping failed, the pseudo-transient operating point stopped on a time step too small, and the bench failed with "counted no period on the cells as drawn".

## Fix
The check reruns a point whose operating point failed once with the full sequence with gmin stepping, at the same step and sized from the merged point's period, so that the two stay comparable. If that run fails too, the bench still fails.

## Runs
The tracking bench at ss_cold (`signoff sim signoff/txclk.toml tracking --corner ss_cold`) on the merge of the rebuilt tracker (commit 89df344) with main, before the fix.
