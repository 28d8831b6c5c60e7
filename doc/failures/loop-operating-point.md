# No operating point for the oscillator and loop decks

## Cause
The TSPC flip-flops of prog_div hold their state on dynamic nodes, which at DC connect only through off devices. With div2_tspc driving its clock from a buffer whose input is AC coupled, the clock sits at a middle level in the DC solution, and every oscillator and loop deck failed its operating point after gmin and source stepping. The first oscillator run of the loop bench at tt showed it.

## Fix
Every bench deck shunts each node with 10 GOhm (`.option rshunt=1e10`), which adds 33 pA on vctrl, and holds the divider clocks low in its initial conditions. With the KLU solver that the whole loop needs, the oscillator bench still missed its operating point at 20 of its 80 points at tt (bands 0 to 2 and every point at 1.01 times vdd), so the oscillator bench uses the default solver, with which all 80 points ran. The oscillator bench loads div2_tspc with the 2.2 fF that prog_div's clock pin presents, since the ring frequency does not depend on the divider beyond that load.

## Runs
The missing operating point was shown by the loop bench's oscillator run at tt on the working tree before commit b54c2fc. The 20 missed points were seen by the blocks bench at tt at commits 81d16be and 961b4b3, and all 80 points ran at tt at commit 6414aa4.
