# Lock rises briefly on a ring 0.3 % slow

## Cause
Lock is set after four windows of exactly 64 and cleared by any other window. Four windows span 256 reference cycles, and a ring pinned 0.3 % slow drifts 0.77 divided cycles over them, so between two slips it often counts four or five 64s in a row. In the lock testbench with the divided clock 0.3 % slow, lock rose 38 times in 200 windows and stayed up for at most 128 cycles each time, until the window with the next slip cleared it and latched loss_of_lock. With auto_recal set, each of these clears starts a new calibration. A ring 1 % slow never set lock.

## Fix
Lock is now set after six windows of exactly 64 (LOCK_WINDOWS in `rtl/txclk_lock_detect.sv`). Six windows span 384 cycles against the 333 cycles in which a 0.3 % drift slips once, so such a ring never shows them. The lock time grows by two windows (0.51 µs).

## Runs
Shown by the slow_ring scenario of `tests/rtl/txclk_lock_tb.sv` in Icarus (RTL, no corner) at commit 6f78376, run by `make test`.
The logic bench shows it in the closed loop too. Its check that a ring pinned 0.3 % slow from the detector's release never locks fails, with lock rising 37 times in 50 µs (model with the provisional tt parameter set, `signoff sim signoff/txclk.toml logic`, commit 6aaf9c7).
With six windows, the slow_ring scenario saw no lock in 200 windows and at most five windows of 64 in a row (Icarus, commit e392e41), and the logic bench's pinned-slow check passed with no lock in 50 µs (model with the provisional tt parameter set, commit 60c7b34).
