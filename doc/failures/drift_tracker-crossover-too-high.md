# Tracker crossover above 5 kHz at the cold fast corner

## Cause
The first gm1 took a seventh to an eleventh of a 1 uA vbn copy as its tail, with 200 pF on vdrift. From the measured gm1, Gc and G the crossover f_t = gm1 Gc / (2 pi C_drift G) came to 3.3 to 7.1 kHz over the corners, ff_cold highest, because C_drift is lowest there (cap_scale 0.85) while gm1 and Gc/G are highest. The release's phase error goes with f_t, and the plan allows 2 to 5 kHz.

## Fix
C_drift fell to 100 pF for the start-up (see the note on the zero point after the bias wait), and gm1's tail is a 160th of four 1 uA copies, about 25 nA at tt. f_t is 2.33 to 4.31 kHz over the corners. It cannot be centred much better, because C_drift alone spreads it by 1.35 over the corners.

## Runs
gm1 and the correction's gain from DC operating points at every corner (`build/scratch/dc/gm1_dc.py`, `tracker_dc.py`), on the working tree of branch drift-tracker before its first commit.
