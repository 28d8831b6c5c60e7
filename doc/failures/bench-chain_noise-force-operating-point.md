# Chain noise part finds no operating point with vctrl_force in its deck

## Cause
The chain noise deck took vctrl_force with cal_en low, so that the drift tracker's vmid comes from the force as in lock. At the tight run's tolerances (reltol 1e-5, vntol 1 nV, abstol 1 pA) the operating point failed at tt from the nodeset of a run at the default tolerances, and with every gmin and source stepping. Removing the force's amplifier from a scratch copy of the cell made it converge, so the cause is that switched-off amplifier, whose output node sits between two large devices that are both off and rests on their leakage alone. A reltol of 1e-4 converged, but a swept vctrl at that tolerance leaves about 5 % of noise on the chain's gain.

## Fix
The chain's gain G and the slopes of vtail and vbp come from `.tf` at the operating point, at the default tolerances, instead of from a swept vctrl, and the nodeset run is gone. At tt G came out at 2254.51 uA/V against 2254.54 from the tight sweep on main, and the scratch sweep without the force at reltol 1e-5 agreed with `.tf` within 3e-5.

## Runs
The deck of `build/scratch/chain/tt` run by hand in variants (tolerances, the force left out, its amplifier, switches or hold follower removed), then the part through a scratch driver at the N = 16 lock point of the tt blocks run of main.
