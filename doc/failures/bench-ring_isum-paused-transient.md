# ngspice crashes after a paused transient

## Cause
The first version of the ring bench ran every oscillator point in chunks of `stop when time` with `resume`, and went on to the next point with `alterparam` and `reset` as soon as the point had counted its crossings. The transient of the finished point was then left paused at its breakpoint, and ngspice 45 ended with a segmentation fault in the next point's transient, after printing its operating point. The same sequence on a circuit of a source and a resistor, without BSIM-CMG devices, ran to the end.

## Fix
Every oscillator point runs one transient of a fixed length, seven periods of a slow guess of its frequency, and then counts the rising crossings of clkp - clkn. A point that has not counted its six crossings, or whose step came out above a fiftieth of its period, is run again once at twice the length and half the step, together with the other supply point at the same isum. Only the start-up run, the last analysis of its ngspice process, still runs in chunks of 10 ns with `stop when time` and counts its crossings after each.

## Runs
`bench/oscillator/ring_isum.py` at tt on the working tree before the first commit of the bench. The crash is reproduced by `ngspice -b` on a deck of its first two points.
