# Replica tail part spends its CPU on failed operating point attempts

## Cause
Each seed run of the replica tail part reads four operating points of the whole oscillator, first by source stepping on the default solver and, if any point fails, again in full with gmin stepping on KLU. When source stepping missed a point, ngspice 45 went on to its pseudo-transient operating point (optran), which is on by default. It ran for about 120 s of CPU on that point and stopped with "Transient op failed, timestep too small", so a failed first attempt cost far more than the retry that followed.

With the rebuilt drift tracker the part also failed outright at ss_cold. At seed 18 the first attempt missed band 0 at both taps, the KLU run and its rerun on the default solver each missed a point, and the blocks bench stopped there.

## Fix
The first attempt turns optran off with `optran 1 1 1 0 0 0`, so a point that source stepping misses fails in about 3 s. The KLU retry keeps the optran fallback, as before.

Each attempt now runs only the points that no attempt before it found. A point counts as found when its own lines in the log, from its start line to its end line, hold no error line, because a failed point still echoes values left over from its failed iteration. A fixed ladder of 50 source steps on the default solver, with optran off, is added as the last attempt. The part still fails when a point is found by no attempt, and it names every attempt's error.

The points of one run do not depend on each other, since every point starts from a reset. At ss_cold seed 8, the three points that the first attempt found had the same Vsd, currents and Vdsat to all six printed digits as in the whole KLU run.

## Runs
All runs are the replica tail part alone, through a scratch driver that calls `tail_part` on the header, cells and force taps of a blocks bench run (`signoff sim signoff/txclk.toml blocks --corner ss_cold,ss_hot,tt` on commit c833f33, stopped after its first runs). The driver is not in the repository. Before is commit c833f33 and after is commit 50e0c22. The runs shared the machine with other benches, and each pair of one corner ran at about the same time. Runs of the same work differed by up to a third in CPU time under changing load, so only the ss_cold difference is beyond that noise.

| Corner | CPU before | Attempts that missed points before | CPU after | Attempts that missed points after |
|---|---|---|---|---|
| ss_cold | 543.1 s, then the part failed at seed 18 | seed 8 first, seed 18 first, KLU and its rerun | 131.3 s | seed 8 first (1 point), seed 18 first (2 points) |
| ss_hot | 74.9 s | none | 76.4 s | none |
| tt | 80.5 s | none | 82.6 s | none |

| Figure | ss_cold before | ss_cold after | ss_hot before | ss_hot after | tt before | tt after |
|---|---|---|---|---|---|---|
| replica_tail_vsd_mv | none | 107.27 | 198.26 | 198.26 | 140.70 | 140.70 |
| replica_tail_current_ratio | none | 0.4981 | 0.7092 | 0.7092 | 0.5856 | 0.5856 |

At ss_hot and tt every log line of the part is the same before and after. At ss_cold the lines of the nominal run and of seeds 1 to 17 are the same, and seeds 18 to 20 have no line before.
