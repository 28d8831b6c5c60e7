# Oscillator points run for a fixed window

## Cause
The first oscillator bench ran every point for 5.5 ns at a 2 ps step and took the period between the 4th and the 10th rising crossing. A slow point fits fewer crossings than that. Band 0 at the low tap runs at 1.564 GHz at ss_cold, so 5.5 ns hold about 8.6 periods, its second `meas` failed, printed an error line and stopped the loop bench, which measures its oscillator points through the same class. The fixed window also cost every fast point the length of the slowest one, and the bench never ran the bias start-up, so the blocks bench had no `bias_startup_s` for the model.

## Fix
Each point now runs until it has counted its periods: 2 rising crossings of clkp - clkn to settle, then 3 periods, in up to 8 chunks sized from the period of the point before. The crossings are found in the control block by a scan that cannot fail the way a `meas` does, and the period is measured in Python on the written waveform. The start-up run measures `bias_startup_s` and `band_settle_s`.

## Runs
The blocks bench at tt, ss_cold and ff_cold on commit 0c4f3c8 counted all 96 points without a retry, and the 1.564 GHz figure is from the ss_cold run. The loop bench's calibration at ss_cold, run through `loop.preset` on commit 0ee1e6b, measured its 14 oscillator points and locked the model at band 12. The whole loop bench was not run.
