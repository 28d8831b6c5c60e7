# Coarse balance outside the fine sweep

## Cause
The dead zone sweep places its eight fine cycles, 0.5 ps apart, about a coarse balance. That balance was the zero of a straight line through the charge at -4 ps and +4 ps, which takes the mean of the UP and DN currents, as the first offset measure did. In a trial copy of the pump whose UP mirror replica had half its fins, UP ran 44 % above DN at tt. The line then put the balance at -22.6 ps, about 4 ps short of the real one, no fine cycle crossed zero, and the bench failed instead of measuring the dead zone.

## Fix
The coarse run saves the idle switch currents at rest, as the seed runs do, and takes the kinked zero. On the same trial copy the coarse balance came to -26.61 ps against a fine balance of -26.46 ps, and the dead zone read 0.216 ps. With the pump as designed, the two balances differ by 0.15 ps or less. A coarse balance farther from aligned edges than the 500 ps lead of each cycle window now stops the bench with that reason.

## Runs
Shown by the dead zone part of the pump bench at tt, run through a scratch driver on a hand-edited copy of spice/pump.sp with the UP mirror replica at 4 fins, with the bench of commit df88c92. The fix is in commit e21afdf and was checked on the same copy at commit 67b998d. The copy is not in the repository.
