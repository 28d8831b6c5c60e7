# Currents copied from vbn's density spread over mismatch

## Cause
I_sink and gm1's tail are copies of vbn's current density, as the plan asks, so that both rise with temperature like the ring's need for current falls. Over 20 mismatch seeds the tracker's supply current spread from 0.07 to 3.4 mA across the corners (0.90 mA nominal at tt) and gm1 from 0.06 to 1.75 uS. A first cut had single-instance mirrors, but most of the spread is bias_gen's: its core devices are single instances with 10 mV each, and vbn's own density moved from 0.38 to 2.1 times nominal over 20 seeds at ss_hot (a 16-instance NMOS on vbn carried 7.4 to 40 uA against 19.4 uA). With I_sink at a third of nominal the negative range at 125 C falls short, and with gm1 off by that much the crossover leaves 2 to 5 kHz.

## Fix
Every mirror device in the tracker is now 4 to 16 instances, which removes the tracker's own share. bias_gen's core is not changed on this branch. With its seven core devices split into ten instances each in a scratch copy, vbn's density spread falls to 0.79 to 1.17 times nominal at ss_hot, and the tracker's supply current over 20 seeds to 0.56 to 1.25 mA at tt and 0.32 to 0.89 mA at ss_cold, and the worst net current after the release from -126 to -23 uA. This is left open for the design review (see Temperature tracking in Oscillator plan changes).

## Runs
20 seeds at every corner (`build/scratch/dc/seeds.py`), with the bias_gen of the branch and with the scratch copy, and 20 seeds of bias_gen alone at ss_hot (`build/scratch/vbnseeds/run.py`), on the working tree of branch drift-tracker before its first commit, and on commit 5fb63e8 for the figures with the fix.
