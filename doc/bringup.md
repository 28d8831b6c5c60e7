# Loop bring-up

The loop was first closed on behavioural blocks at tt, and the blocks were then swapped for their transistors one group at a time, rerunning the closed loop after each swap. Every stage starts from the same preset (band, trim and the locked vctrl from the oscillator bench), holds the detector in reset while the divider comes out of its own reset, and then applies a 400 ps reference lead. Each stage runs 250 reference cycles with trap integration and at most 5 ps steps.

You run the first four stages with `make loop-bringup CORNER=tt`, and the whole loop with `make loop-full CORNER=tt`. The behavioural stand-ins are in `bench/loop/behavioural.sp`: a tri-state detector of XSPICE flip-flops with a 40 ps reset delay, a pump that sources 1.5 µA × (trim + 4) scaled by vdd/R, and an oscillator with its dividers that integrates f(vctrl)/N, where f(vctrl) is the quadratic through the measured frequencies at the window's ends and middle.

## Swap order

The table gives the stages in swap order, as run at tt from commit 5f834c7 with the band search's choice of band 7, trim 6 and vctrl 0.2843 V. Static phase error is feedback minus reference, so a negative value means the feedback edge leads.

| Stage | Transistors | Behavioural | Locked | Static phase error | Last 50 cycles within | CPU | Steps |
|---|---|---|---|---|---|---|---|
| behavioural | bias_gen, loop_filter | pfd, pump, oscillator and dividers | yes | -1.51 ps | 0.27 ps | 124 s | 205 248 |
| pfd | + pfd | pump, oscillator and dividers | yes | -4.37 ps | 0.42 ps | 259 s | 203 142 |
| pump | + pump | oscillator and dividers | yes | -7.93 ps | 0.31 ps | 787 s | 203 142 |
| settling | + vctrl_force (off) | oscillator and dividers | yes | -7.91 ps | 0.30 ps | 854 s | 203 142 |
| full | all blocks | none | yes | -11.1 ps | 2.3 ps | 6707 s | 503 120 |

Each swap is a group of blocks that the loop sees through one interface. The transistor detector moved the static phase error by 2.9 ps and the transistor pump by 3.6 ps more, while vctrl_force moved it by 0.02 ps. How each block's mechanisms share those shifts was not separated. Every stage started at 418 to 420 ps and swung to between -76 and -81 ps before it settled.

The full row was run once at tt with the same codes, at most 2 ps a step, on the netlists of commit 81d16be. That netlist still held div2_tspc in reset with div_rst, so prog_div's first period after the release was 1 ns instead of 4 ns (`doc/failures/prog_div-reset-without-clock.md`). The loop took that as a phase error of -1.59 ns in its tenth cycle and still pulled in and locked, with 1 628 502 Newton iterations and 0.687 mW in lock.

The last swap, the ring with its bias, buffers and dividers, raised the cost by far more than the other swaps together. At 5 ps steps the whole loop stopped on a time step collapse at the divider clock's edges, and at 2 ps each step costs about 13 ms of CPU (see `doc/failures/loop-timestep-collapse.md`). The loop bench therefore uses the specification's two runs, with the settling stage as its settling run, and keeps the whole run as `make loop-full`.
