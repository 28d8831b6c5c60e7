# Force amplifier rang against the loop filter

## Cause
The first cut compensated the force amplifier with a 0.25 pF Miller capacitor. Above its dominant pole the closed-loop output of a Miller amplifier looks inductive, roughly Cc/(gm1*gm2), and against the 20 pF of C1 and C2 this formed a lightly damped resonance. The tt settling bench (code 1 from 0.29 of vdd) showed the middle node overshooting by 16 mV and vc1 reaching 1 mV of its level only after 80 to 110 ns, and raising the capacitor to 0.6 pF and 1 pF made it slower still.

## Fix
The Miller capacitor was cut to 0.05 pF, which lowers the output inductance five times while the resistive part of the switched load still holds the phase margin. The same tt bench then settled vc1 to 1 mV in 30 to 36 ns for all four codes.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
