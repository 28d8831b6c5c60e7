# Settling run cannot take longer steps between edges

## Cause
The settling run steps at 5 ps throughout, about 800 steps a reference cycle, although nothing switches for most of each cycle. Every attempt to let the step grow between edges stopped with "Timestep too small" at the first detector event after a long step: a largest step of 10 to 200 ps, chgtol of 0.1 fC, trtol of 1 or 2, reltol of 1e-4, gear instead of trap, the default solver instead of KLU, static inputs held through 1 mOhm instead of 1 kOhm, a feedback input squared by two inverters, and a guard node whose charge shrinks the step near each feedback edge. The bring-up stages located it in the transistor detector: with the behavioural detector, the transistor pump, bias and filter ran 60 ns at a 100 ps largest step in 91 steps a cycle. A chain of four bench inverters driven by a 250 MHz sine stopped the same way at a 20 ps largest step, and ran with no rejected step at 10 ps. Once a step is rejected while the BSIM-CMG devices switch, every smaller retry fails to converge too, so a step has to be short enough that none is rejected. The detector and pump bench escapes this because its edges come from pulse sources, which set breakpoints, while the feedback edge of the behavioural oscillator comes from a smooth source, which does not.

Two ways of giving the detector its feedback edge on a breakpoint were tried too. An XSPICE controlled oscillator (d_osc) driving a DAC bridge ran the 250 cycles at a 100 ps largest step with chgtol of 0.1 fC and trtol of 2, in 685 s of CPU against 1535 s for the 5 ps run under the same machine load, but its feedback edges lag the integrated phase of the smooth stand-in: the phase error differed by up to 11.7 ps and the static phase error by 3.6 ps, so it is not the same oscillator. A guard node whose 28 GHz sine, gated by a window around each reference edge, holds the step near 5 ps where the edges fall, still stopped at 31.7 ns and took as many steps as the uniform 5 ps run.

At 8 ps the 250-cycle run at tt completed with 13 rejected steps in 128 040, but its phase error moved by up to 1.28 ps from the 5 ps run (at cycle 6) and by 0.90 ps at the end.

With the changed oscillator, a 6 ps largest step at tt (the loop bench's own settling deck of commit 148d4cd, 192 cycles) took 130 301 steps against 156 048 at 5 ps but only 4 % less CPU (702 s against 735 s), and moved the phase error by 1.65 ps at cycle 1 and by 0.15 ps at the end, so it misses the 1 ps that a longer step may move the trajectory.

## Fix
None found. The settling run keeps the plan's 5 ps largest step, and runs only as many reference cycles as the model needs to settle within 10 ps, a fifth more, and the 50-cycle lock window after them, at most 250. The in-lock run on transistors steps at 4 ps, a 62nd of the ring period, which ran 8 cycles at tt with no rejected step in 158 s of CPU against 251 s at 2 ps.

## Runs
Scratch copies of the loop bench's settling, in-lock and bring-up decks at tt (bench/loop/loop_settling.sp, loop_full.sp, loop_pfd.sp, loop_pump.sp of commit 4b75dd1), and a standalone deck of the detector with bench inverters.

The loop bench at tt with its settling run's largest step raised to 10 ps and to 20 ps (scratch copies of commit 27e9c73, to cut the CI run's CPU time) stopped in both cases with "Timestep too small" on node ref_mid, at 4.61 ns at 10 ps and at 1.66 ns at 20 ps, so the step stays at 5 ps.
