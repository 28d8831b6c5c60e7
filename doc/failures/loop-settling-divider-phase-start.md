# Settling run's divided clock starts high at ff_hot

## Cause
With the drift tracker in the settling run and the trim of the 3.7 MHz table, the settling run at ff_hot stopped with its time step too small 2.49 ns into the run, between the divider's release and the detector's, where the step may grow to 100 ps. Halving that step let the run end, and the bench then failed on a falling fb edge at 2.486 ns outside every fine stretch. The behavioural divider's phase node had its operating point at 249.6 V: div_rst sits 74 nV under vdd across its 1 kOhm, because of the 10 GOhm shunt on the node, so the reset leaves a phase current of about 2e-8 A, which the 10 GOhm shunt on the phase node turns into hundreds of volts. fb is periodic in the phase, so it started high or low by chance, and at ff_hot it fell before the first reference. The tracker itself was not the cause; with it left out the step collapsed at 21.8 ns on the same stretches.

## Fix
Every behavioural loop deck starts the phase at 0 by .ic, so that fb starts low as the divider's reset intends, and the bench places its first edge after the release as before.

## Runs
The loop bench at ff_hot on commits 8579d8b and c1fffa6, and its settling deck by hand with KLU and the default solver, without the tracker's correction, without the tracker, on the cells as drawn, at a 50 ps step between the stretches, and its operating point read at the phase node.
