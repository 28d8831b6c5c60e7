# CI CPU time, attempt 1: fewer tracker devices, no optran fallback and merged cells

## Change
- The drift tracker was rebuilt on degenerated mirrors, 61 devices against 231, so the mismatch runs that carry it (the tracking bench's 20 seeds and the blocks bench's replica tail seeds) run on a quarter of the devices.
- The replica tail part turns off ngspice's pseudo-transient fallback in its first attempt and retries only the points it missed (failure note Replica tail part spends its CPU on failed operating point attempts).
- The control window reuses the oscillator part's checked oscillator, the spur runs and the divider's ring bias run on merged cells, and the first point of a run can be sized from its expected frequency.

## Reason
The clean-clone CI run of 1f4237e cost 209.1 CPU-minutes against the 180 that land within 120 minutes on a 2-core machine. Its largest costs were the blocks bench (4762 CPU-seconds over the five corners, 648 of them the replica tail part at ss_cold in the blocks bench runs of this work) and the tracking bench (1745).

## Result
The clean-clone CI run of d812f43 cost 265.9 CPU-minutes (user 262m33.4s, system 3m19.7s) in 2500 s of wall time, on a different machine of the same kind. Per bench it took blocks 5814, tracking 1985, loop 1918, pump 1021, model 844 and flow 686 CPU-seconds, and the faults 2278. The replica tail part took 145 CPU-seconds at ss_cold in blocks bench runs on this machine. The blocks bench's smaller cuts left every figure unchanged at tt and ss_cold and saved about 70 to 100 CPU-seconds a corner in paired runs at the same load. The model and pump benches, which changed least, cost 1.38 and 1.39 times their figures in the run of 1f4237e, so part of the rise is likely the machine, but no bench was run on both machines at the same commit. The start-up run of the blocks bench runs on until the rebuilt tracker's zero point settles, 119 to 205 ns after pll_en, and it now costs 333 to 361 CPU-seconds at the ss corners.

The limit is still missed, and ci-cpu-time stays in the pending list.

## Runs
The clean-clone CI run of d812f43, the blocks bench at tt and ss_cold on commits 2a0818f to cf7212e (paired runs), and the replica tail part alone at ss_cold, ss_hot and tt on the merge of 50e0c22, all through `signoff sim signoff/txclk.toml`.
