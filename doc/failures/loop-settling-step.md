# Settling run stops when its step grows between edges

## Cause
The settling run steps at 5 ps throughout, about 800 steps a reference cycle, although nothing switches for most of each cycle. Every attempt to let the step grow between edges stopped with "Timestep too small" at the first detector event after a long step: a largest step of 10 to 200 ps, chgtol of 0.1 fC, trtol of 1 or 2, reltol of 1e-4, gear instead of trap, the default solver instead of KLU, static inputs held through 1 mOhm instead of 1 kOhm, a feedback input squared by two inverters, and a guard node whose charge shrinks the step near each feedback edge. The bring-up stages located it in the transistor detector: with the behavioural detector, the transistor pump, bias and filter ran 60 ns at a 100 ps largest step in 91 steps a cycle. A chain of four bench inverters driven by a 250 MHz sine stopped the same way at a 20 ps largest step, and ran with no rejected step at 10 ps. Once a step is rejected while the BSIM-CMG devices switch, every smaller retry fails to converge too, so a step has to be short enough that none is rejected. The detector and pump bench escapes this because its edges come from pulse sources, which set breakpoints, while the feedback edge of the behavioural oscillator comes from a smooth source, which does not.

Two ways of giving the detector its feedback edge on a breakpoint were tried too. An XSPICE controlled oscillator (d_osc) driving a DAC bridge ran the 250 cycles at a 100 ps largest step with chgtol of 0.1 fC and trtol of 2, in 685 s of CPU against 1535 s for the 5 ps run under the same machine load, but its feedback edges lag the integrated phase of the smooth stand-in: the phase error differed by up to 11.7 ps and the static phase error by 3.6 ps, so it is not the same oscillator. A guard node whose 28 GHz sine, gated by a window around each reference edge, holds the step near 5 ps where the edges fall, still stopped at 31.7 ns and took as many steps as the uniform 5 ps run.

At 8 ps the 250-cycle run at tt completed with 13 rejected steps in 128 040, but its phase error moved by up to 1.28 ps from the 5 ps run (at cycle 6) and by 0.90 ps at the end.

With the changed oscillator, a 6 ps largest step at tt (the loop bench's own settling deck of commit 148d4cd, 192 cycles) took 130 301 steps against 156 048 at 5 ps but only 4 % less CPU (702 s against 735 s), and moved the phase error by 1.65 ps at cycle 1 and by 0.15 ps at the end, so it misses the 1 ps that a longer step may move the trajectory.

## Fix
The settling run steps at up to 100 ps between edges, and in stretches around them it steps as finely as the 5 ps cap did. A stretch starts 100 ps ahead of the earlier of a reference edge and the feedback edge that the model's phase error puts beside it, and it ends 250 ps after the later rising edge, to take in the detector's reset pulse and the pump's switching, or 100 ps after the later falling edge. The feedback edge is widened by 40 ps and a quarter of the model's error either side, and the releases of the detector's and the divider's resets have stretches of their own. Inside a stretch three 1 pF guard capacitors on their own nodes, driven at 29.5 GHz and 60 degrees apart through a PWL envelope, hold trap's truncation-error step at 4.7 ps or less, so no breakpoint falls inside a stretch. Unlike the guard node above, which was gated by a window around each reference edge, the stretches also take in the feedback edges and the resets' releases. The run fails when a rising or falling edge of ref or fb lies less than 50 ps inside a stretch, which is what happens if the transistors stray from the model further than the widening allows.

Two other schemes gave a different trajectory. A comb of breakpoints every 12.5 ps through each stretch kept every step under 6.3 ps and ran the 199 cycles, but the backward Euler step after each breakpoint moved the reference edge by 0.78 ps against a run capped at 1 ps, where the 5 ps cap moved it by 0.07 ps. Two guard capacitors in quadrature at 28 GHz matched the capped run, but a fifth of their steps were rejected.

The behavioural oscillator's phase also used to start as a step when div_rst crossed half the supply, and the time step placed that step only to within a step. Two runs whose steps differed there started 2.5 to 6.8 ps apart at the first feedback edge. The phase now starts linearly over the release's 20 ps ramp, whose ends are breakpoints of its PWL source, which gives the same phase once the ramp is over.

At tt the loop bench repeats the 5 ps capped run over the first 110 cycles, which hold the large transient that model_agreement compares, and fails when the two phase-error sequences differ by 1 ps or more in any cycle. A capped run over all 199 cycles at tt differed from the bench's settling run by 0.56 ps at most in the first 110 cycles (at cycle 33) and by 0.75 ps at most after them (at cycle 172). Those later cycles are in lock, where the phase error of either run wanders by up to 2.9 ps about its final value, and the final values differ by 0.01 ps. The capped run is cut to 110 cycles for its CPU time.

With the loop bench of commit 57f8611, the code of 4826ef5 before the benches moved into their folders, the settling run took 48 323 to 57 436 steps and 152 to 187 s of CPU time at the five corners, against 136 560 to 165 792 steps and 296 to 434 s for the 5 ps cap on commit 09af3fd. The capped run of 110 cycles at tt adds 89 461 steps and 221 s there. The settling run's phase errors differed from the capped run's by 0.56 ps at most at tt (settling_step_error_ps). Against the bench of commit 09af3fd, whose oscillator still started as a step, the static phase error moved by -0.09 to +0.32 ps and model_error_pct by -0.17 to -0.04 points, and every loop row is met at every corner.

## Runs
Scratch copies of the loop bench's settling, in-lock and bring-up decks at tt (bench/loop/loop_settling.sp, loop_full.sp, loop_pfd.sp, loop_pump.sp of commit 4b75dd1), and a standalone deck of the detector with bench inverters.

The loop bench at tt with its settling run's largest step raised to 10 ps and to 20 ps (scratch copies of commit 27e9c73, to cut the CI run's CPU time) stopped in both cases with "Timestep too small" on node ref_mid, at 4.61 ns at 10 ps and at 1.66 ns at 20 ps, so a plain cap stays at 5 ps.

The stretches were tried at tt on scratch copies of the settling deck that the loop bench wrote on commit 09af3fd and on the code of commit 57f8611 (4826ef5) with two guard phases, over 30, 60 and 199 cycles, against capped runs of the same decks at 5 ps, 2.5 ps and 1 ps (3 cycles for the last two). The comparison over 199 cycles is of the loop bench's settling run at tt on commit 57f8611 with a 5 ps capped copy of its deck.
