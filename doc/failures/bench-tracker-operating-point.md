# Tracker decks lose their operating point

## Cause
Three things stopped the tracker's scratch decks. A 0 V source between gm1's output devices and vdrift, put in to read gm1's current, made the operating point with hold low fail at ss_cold at -40 C. With mismatch on, 4 of 20 seeds at ss_cold and ff_cold found no operating point. A start-up transient from the power-down operating point failed at tt and ss_cold, as the project's start-up run had found, and a run started from a supply ramp stopped at pll_en's 100 ps edge at any largest step above about 5 ps. A hand-off of node voltages (.ic) from a coarse run to a fine one worked from the power-down state but not in mid start, because the devices' internal nodes are not carried over.

## Fix
gm1's current is read across a 1 kOhm resistor. The seed decks take the 10 GOhm shunt on every node that the project's benches use, which adds about 30 pA on vdrift. The start-up is a coarse run (1 ns steps) of the supply ramp and 3 us of power-down, then a run from its node voltages at 4 ps steps through pll_en and the whole zero-point settling.

## Runs
`build/scratch/dc/gm1_dc.py`, `seeds.py` and `build/scratch/tran/startup2.py` at every corner, on the working tree of branch drift-tracker before its first commit.
