# Pump bench above its CPU aim

## Cause
The pump bench takes 208 to 235 s of CPU a corner against an aim of 150 s. The 20 seed runs take 181 to 204 s of that, about 10 s each. A seed run is three operating points and three transients, one at each tap, and the transients are about 87 % of it. Each transient has about 280 accepted and 50 rejected time points, of which a rising reference and feedback edge takes about 75, the falling edge between the two cycles about 45 and the start about 20. Loading the matrix, which is mostly device evaluation, is about 90 % of the analysis time, so the cost follows the number of Newton iterations and nothing else.

These were tried on the seed runs at tt and measured against the same seeds:

| Change | Iterations | Effect on the offsets |
|---|---|---|
| trtol 3 instead of 2 | 8 % fewer | up to 1.7 ps from a trtol 0.5 run of five seeds, against 0.9 ps at trtol 2 |
| one phase sample per tap with a common charge gain | about 35 % fewer, estimated from the time points | the gain varies with the seed (1.00 to 1.17 at the low tap) and falls as the offset grows, so seed 11, the worst, read -21.9 ps against -23.9 ps from four cycles about its zero |
| chgtol 1e-15 | 20 to 25 % fewer | up to 16 ps off |
| a breakpoint every 20 ps across each edge | 8 % more | up to 1 ps off |
| largest step 400 ps and first step 20 ps | 2 to 3 % fewer | within 0.11 ps at tt and ss_cold, but a trial copy of the pump stopped with "Timestep too small" at a reference edge, which neither change alone did |
| itl1 20, noopiter, bypass, vntol 1e-5 with abstol 1e-11 | 1 % or less | within 0.15 ps |

Twenty seed copies in one run, each with its own bias, took 330 s against about 200 s for twenty runs, because every device evaluation took 1.75 times as long in the large circuit. Sharing one bias brought it to 260 s. Four copies sharing one bias cost about 11 % less than four runs, but the shared bias moved the offsets of the same four copies by up to 3.8 ps from a bias each.

## Fix
None that keeps the offset as accurate as it is. The bench keeps 20 runs of two cycles at each tap, trtol 2 and steps of 1 ps to 200 ps. The force settling run added to the bench costs 5.5 to 7 s a corner.

## Runs
Hand-edited copies of the seed run (bench/pump/pump_charge.sp and the control lines of bench/pump/pump.py at commit df88c92) at tt and ss_cold, and a scratch deck of 4 and 20 seed copies, none of them in the repository. The costs per corner are from the pump bench at commit 67b998d.
