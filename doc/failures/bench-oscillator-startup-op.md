# Start-up operating point fails with source stepping

## Cause
The oscillator points find their operating point by source stepping, in 230 to 350 Newton iterations against 700 to 780 for gmin stepping at tt. With pll_en low the ring's tails are off and its nodes hang on the loads and the 10 GOhm shunts, and source stepping stopped at a singular matrix in the fourth ring stage, so the start-up run's transient could not start.

## Fix
The start-up run keeps ngspice's default gmin stepping for its single operating point, and only the oscillator points use source stepping.

## Runs
`bench/oscillator/oscillator_startup.sp` through `Oscillator.startup` at tt, on the working tree before the oscillator bench was committed.
