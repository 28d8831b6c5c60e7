# Divider bench stops with time step too small at ff_cold

## Cause
The first divider bench stepped at a 40th of the clock period and at most 4 ps. At ff_cold and 1.1 times the highest ring frequency (7.31 GHz, a 3.4 ps step) ngspice cut its step to 4e-24 s and stopped 0.26 ns into the run, and at a 50th of the period (2.7 ps) it stopped at the same place. The same deck ran through at tt and ss_hot with 4 ps steps. The collapse comes with div2_tspc on the buffer's fast edges. With div2_tspc replaced by a 1 fF capacitor the deck ran through, and with prog_div and the detector removed it still stopped. In the cut-down deck, div2_tspc's floating nodes sat outside the rails before the collapse (st1a 65 mV above vdd, st2 27 mV below vss), and divclk and st2a alternated from step to step by a few mV, which is the ringing of the trapezoidal rule on a stiff node. In hand-edited copies of the deck, gear integration and the default solver stopped as well.

## Fix
The bench now steps at a 60th of the clock period and at most 4 ps (2.3 ps at ff_cold at 1.1 times the highest ring frequency, 1.8 ps at ff_hot at 1.25 times). It ran through at every corner at 1.1 and 1.25 times the highest ring frequency. The whole loop is stepped at 2 ps for the same kind of collapse (see the note "Whole loop stops with time step too small"). No circuit change was made, because the buffer is sized for the 20 fF serializer load and the divider's copy must stay identical to it.

## Runs
Shown by `divider_errors` of `bench/divider/divider.py` at commit 8542e2c, ff_cold, at 7.31 GHz. The cut-down decks were hand-edited copies of that run's deck and are not in the repository. The fix is in the commit that adds this note.
