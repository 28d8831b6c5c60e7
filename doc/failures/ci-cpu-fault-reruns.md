# CI over its CPU budget from fault reruns

## Cause
The clean-clone CI run of commit 8217863 cost 188 CPU-minutes against the 150 that the work aimed at and the architecture's 180. Each fault reruns its bench at all five corners in a copy of the project. The filter resistor fault must fail loop_bandwidth, which the blocks bench prints, so it reran the whole blocks bench: the 97 oscillator points, the start-up run and the divider, about 40 CPU-minutes, although the filter reaches none of them. Each corner also ran the force taps and idle currents, the pump currents and the dead-zone sweep two or three times, once in each of the pump, blocks and loop benches.

## Fix
The benches keep each costly part in a store under a digest of everything that the part reads (`bench/result_store.py`, described in the README under Stored parts). A part whose inputs are unchanged is read back with its lines. In the filter fault's copy the blocks bench now reruns only the runs that the filter reaches and the model, and at each corner the shared detector and pump runs run once.

In the clean-clone CI run of commit 6a040d7, the first with the store, the filter fault still reran the oscillator part at ss_cold and ff_hot (514 and 296 s of CPU, against 16 to 24 s at the other corners). ngspice echoes the force taps to the microvolt, and the filter resistor moved the middle tap at ss_cold (0.309046 to 0.309045 V) and the low tap at ff_hot (0.213280 to 0.213281 V) by that last digit, so the part's inputs did change. The oscillator part now runs at the taps rounded to 0.1 mV, which moves a point by about 0.6 MHz at most at the largest band gain of 12 GHz/V.

Two other savings were tried on the start-up run and left:

| Change | Result |
|---|---|
| Step at a fiftieth of the fastest visited period, without the 3.5 ps cap (5.2 ps at ss_hot, 6.1 ps at ss_cold, 4.5 ps at ff_cold) | "Timestep too small" at the pll_en edge at ss_cold and ff_cold |
| The same step with pll_en rising in 100 ps instead of 20 ps | ran through at ss_cold and ff_cold, but saved only 16 % and 4 % of the run's CPU (557 rejected steps at ff_cold) |

Source stepping for the operating points of the pump bench's seed runs was tried too: the offsets moved by at most 0.001 ps, but the seeds' CPU did not fall, because their transients, not their operating points, take most of it.

## Result
| Clean-clone CI run | Filter fault's blocks bench | Whole run |
|---|---|---|
| 8217863, before the store | about 40 CPU-minutes | 188 CPU-minutes |
| 6a040d7, with the store | 16 to 24 s a corner, 514 s at ss_cold and 296 s at ff_hot | 144.9 CPU-minutes |
| f16740e, taps rounded to 0.1 mV | 18 to 35 s a corner | 126.4 CPU-minutes |
| 698e754, with the spur part | 45 to 59 s a corner, 32 to 39 s of it the spur runs | 157.7 CPU-minutes |
| e149411, spur runs of four periods | 39 to 68 s a corner | 138.7 CPU-minutes |
| 40a37d7 | 26 to 44 s a corner | 130.2 CPU-minutes |
| 2e38a5b | 43 to 65 s a corner | 136.9 CPU-minutes |

The benches of the run of 698e754 cost 20 to 50 % more CPU time than the same benches in the run of f16740e, so the machine's load moves the whole run by up to about 30 CPU-minutes.

## Runs
The blocks bench at tt (`signoff sim signoff/txclk.toml blocks --corner tt`) on the working tree after commit 72f5a22, first with an empty store (370.7 s of CPU) and then again (3.5 s of wall time, every figure the same); the pump, blocks and loop benches at tt together, sharing the store. The start-up trials are the start-up decks of the blocks bench runs at ss_hot, ss_cold, ff_cold and ff_hot on the same tree, edited by hand outside the repository.

## Store removed
The store was removed again, because a digest that misses one input hands a changed design or a fault's copy the figures of another run, and no row can show it. Every bench now runs each part that it prints, and the filter resistor fault reruns the whole blocks bench at every corner. The blocks bench at tt without the store (`signoff sim signoff/txclk.toml blocks --corner tt` after the store's removal, on a loaded machine) printed every figure of the clean-clone CI run of 5d26698 again, in 558 s of CPU against 455 s. The pump bench at tt printed every figure again too. The model's rows cannot move to a short bench of their own while the specification's limits name them as blocks figures, which `signoff/pending` lists as model-bench.
