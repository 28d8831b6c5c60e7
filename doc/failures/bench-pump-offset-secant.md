# Offset read short by a straight secant

## Cause
The first offset measure drew a straight line through the charge at -2 ps and +2 ps of phase error and took its zero. Past aligned edges the charge rises with the UP current on one side and with the DN current on the other, so the line used their mean. For a seed whose UP current was 12 % above its DN current, the zero lay on the DN side at -32.1 ps, and the line gave -29.7 ps. That run was seed 19 at the low tap at ss_hot, the worst of that corner, and the same error on seed 11 at ss_cold gave -29.0 ps for -31.0 ps.

## Fix
Each seed run saves the current through the UP and DN idle switches at rest, which is the whole source current of each. The offset is now the zero of the line whose gain is the UP current above zero phase error and the DN current below it, fitted to the same two samples. It gave -31.6 ps for seed 19 at ss_hot and -31.5 ps for seed 11 at ss_cold, against zeros of -32.1 ps and -31.0 ps from four cycles about each zero.

## Runs
Shown by the pump bench at ss_hot and ss_cold at commit 20f3221 and by hand-edited copies of its seed decks with four cycles about each zero. The fix is in commit 78f7d7d.
