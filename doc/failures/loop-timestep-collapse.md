# Whole loop stops with time step too small

## Cause
With every block on transistors and 5 ps as the largest step, ngspice cut its step to 6e-24 s and stopped, always at an edge of the divider clock. The buffer that drives div2_tspc is sized for the 20 fF serializer load, so into the divider's 2.5 fF its edges are 3.5 ps, and the stacked node inside the TSPC stage dips 90 mV below ground on them. The flagged node was each time a static input (pll_en, band3, cal_en, n_sel0), the first nodes of the deck, while every bias node was flat. Removing the pump's dummy switches, gear integration, `xmu`, `itl4`, tighter `reltol` and a vctrl held through 1 MOhm all still stopped. Only a vctrl held through 100 Ohm ran through. The open-loop runs of the loop bench at tt showed each case.

## Fix
The bench decks use the KLU solver, and whole-loop runs step at 2 ps or less. The 16 ns open-loop run and the 56 ns start-up run at tt then complete. The cost is about 2.5 times the steps of a 5 ps run. This is why the whole loop needs far more than 25 CPU minutes, and the loop bench uses the specification's two runs.

## Runs
Each case was a hand-edited copy of the loop bench's open-loop deck at tt, written by the working tree between commits b54c2fc and 81d16be. KLU and the 2 ps step are in commit 81d16be, whose in-lock run at tt (`make loop`) completed.
