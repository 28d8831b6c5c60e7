# Loop bring-up

The loop was first closed on behavioural blocks at tt, and the blocks were then swapped for their transistors one group at a time, rerunning the closed loop after each swap. Every stage starts from the same preset (band, trim and the locked vctrl from the oscillator bench), holds the detector in reset while the divider comes out of its own reset, and then applies a 400 ps reference lead. Each stage runs 250 reference cycles with trap integration and at most 5 ps steps.

You run the whole sequence with `make loop-bringup CORNER=tt`. The behavioural stand-ins are in `bench/behavioural.sp`: a tri-state detector of XSPICE flip-flops with a 40 ps reset delay, a pump that sources 1.5 µA × (trim + 4) scaled by vdd/R, and an oscillator with its dividers that integrates f(vctrl)/N, where f(vctrl) is the quadratic through the measured frequencies at the window's ends and middle.

## Swap order

| Stage | Transistors | Behavioural | Result at tt |
|---|---|---|---|
