# Settling run's step collapses between the stretches at ff_hot

## Cause
With the drift tracker in the settling run and the trim of the 3.7 MHz table (trim 4 at N = 16), the settling run at ff_hot stopped with its time step too small 2.49 ns into the run, between the divider's release and the detector's, where the step may grow to 100 ps. The default solver stopped at the same time. With the tracker left out of the same deck the step collapsed at 21.8 ns instead, and on the cells as drawn the run went through, so the run sits on the edge of the coarse step at that corner rather than failing on one block.

## Fix
A settling run whose step collapses is made once more with the step between the stretches halved to 50 ps. The deck of the failed run went through at that step by hand.

## Runs
The loop bench at ff_hot on commit 8579d8b, then its settling deck by hand with KLU and the default solver, without the tracker's correction, without the tracker, on the cells as drawn and at a 50 ps coarse step.
