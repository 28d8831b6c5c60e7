# Reference edges half a period late

## Cause
The first behavioural loop at tt started with a phase error of -1580 ps instead of the intended 400 ps reference lead. The reference source started high and passed through two inverters, so its first rising edge came half a period after the intended time.

## Fix
The source now starts low, and the first phase error of each run is printed as initial_phase_error_ps. The next run at tt started at 419.7 ps.

## Runs
Shown by the behavioural stage of the loop bench's closed loop at tt on the working tree before commit b54c2fc, and fixed in that commit.
