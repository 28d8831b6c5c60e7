# Release as a current step into isum

## Cause
The tracker is released by switching out from vdrift to isum. out moves by the difference of the two levels, 23 to 68 mV, and the net current by that voltage over the output resistance, 0.06 to 6.2 uA at the corners and up to 126 uA over mismatch seeds. Switched at once, that is a current step into isum, and through the loop of the CI run (Icp 19.4 uA, 8.2 kOhm, 23.1 pF, 1.54 pF, 2.81 GHz/V, N = 16) a step of 1 uA peaks at 10.3 ps of phase error. Even the switched node's own charge matters, at 0.31 ps per fC. The same current spread over 3 us gives 0.75 ps and over 10 us 0.22 ps.

## Fix
The switch from out to isum turns on slowly. Its gates follow hold_b and hold through 5 MOhm and 4 pF (20 us), and one small device each pulls them off at once when hold rises. The switch from out to vdrift opens at once when hold falls, so out floats at the zero point until the slow switch conducts. A first ramp of 4 us still brought the current in within about 2 us and gave 3 to 17 ps (ff_hot worst). With the 20 us ramp the current enters 15 to 30 us after hold falls, at 0.34 to 2.1 ps.

## Runs
Release transients of the bias chain with the tracker at every corner (`build/scratch/tran/tracker_tran.py` and `release_report.py`), with the loop model of `build/scratch/lib/loop_step.py`, on the working tree of branch drift-tracker before its first commit.
