# Pump bench time step collapse and cycle charge error

## Cause
The first transient of the detector and pump stopped with "Timestep too small" 24 ps after the reset release, and again at the first reference edge, whenever the largest step was 20 ps or more. The flagged node was a static bench node each time. With the default chgtol of 10 fC, the truncation error check ignores the charge on nodes of 0.15 fF, so the step grows across an edge until Newton fails. With a 5 ps largest step the run completed, but at 840 steps a cycle. The default trtol of 7 also left the charge per cycle up to 11 aC off at tt, about 1.6 ps of phase error, and the offset of single mismatch seeds up to 12 ps off.

## Fix
The pump decks set chgtol to 0.1 fC, which lets the step grow to 200 ps between edges without a collapse. The dead zone and offset runs use trtol of 2, which kept each of ten offsets within 0.5 ps of a run at trtol 1.

## Runs
Shown by hand-edited scratch copies of the charge deck at tt on the working tree before commit 20f3221, which holds the decks with both options.
