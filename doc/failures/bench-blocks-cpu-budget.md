# Blocks bench over its CPU budget

## Cause
The blocks bench is given 6 CPU-minutes a corner, and it took 623.8 s at tt. Most of it went to simulated time that no measurement used and to steps finer than the step rule asks for:

- Every oscillator point ran in chunks of 1.5 periods of the point before, so it ran on for up to a chunk after its sixth rising crossing, and a point after a change of tap or band started from a period about 30 % off.
- Every oscillator point and the start-up run stepped at 3 ps at most, although most points run at periods above 175 ps.
- The start-up run checked its settling criterion every 10 ns, while the criterion can first hold 20 periods (about 5.4 ns at tt) after the last period outside 1 %, so each phase ran on for up to 10 ns.
- The divider bench stepped at a 60th of the clock for the full-size buffer's edges, which no longer drive div2_tspc.

The ring is off for about the first 45 ns of the start-up run at tt, and that time is stepped as finely as the running ring. ngspice 45 fixes the largest step when the transient starts, so the step cannot follow the ring within one run.

## Fix
| Part | Change |
|---|---|
| Oscillator points | The period of each point is estimated from the tap before in its own band, scaled as the same taps of the band below, or from the two bands below at the first tap. The point pauses at 5.9 estimated periods, and, if it has not counted its crossings by then, once more a quarter period past the last needed crossing as its own crossings predict it. The supply point of a bias copies the nominal point's pauses and step. |
| Oscillator step | The largest step is the smaller of a fiftieth of the estimated period and 3.5 ps. |
| Start-up run | The settling criterion is checked every 2 ns. |
| Divider | The step is a 40th of the clock period and 4 ps at most. |

The settle and count rules (2 crossings, then 3 periods), the retry at half the step and the start-up and band step criteria are unchanged. A 4 ps cap was tried and left, because it moved one supply pushing entry at ff_cold by 0.0103 %/%.

## Runs
Both runs are the blocks bench at tt through `signoff sim signoff/txclk.toml blocks --corner tt`, the first on commit 148d4cd and the second on commit bff34fc. They ran at the same time for most of their length, and each shared the machine with one other oscillator or blocks run and one or two loop bench runs, so their CPU times are comparable. The counts of time points do not depend on the load.

| Part | CPU at 148d4cd | CPU at bff34fc | Count at 148d4cd | Count at bff34fc |
|---|---|---|---|---|
| Detector parts | 38.1 s | 37.0 s | | |
| Oscillator points (96) | 375.5 s | 255.0 s | 655 time points a point | 536 time points a point |
| Start-up run | 128.9 s | 95.6 s | 33 372 time points | 25 841 time points |
| Divider | 81.3 s | 49.7 s | 17 705 steps | 11 827 steps |
| Sum of parts | 623.8 s | 437.3 s | | |

| Figure | 148d4cd | bff34fc |
|---|---|---|
| fmin_ghz | 1.5193 | 1.5193 |
| fmax_ghz | 6.5729 | 6.5721 |
| band_overlap_pct | 78.52 | 78.50 |
| supply_pushing (band 15, high tap) | 0.1232 | 0.1261 |
| bias_startup_ns | 69.63 | 69.67 |
| band_settle_ns | 5.25 | 6.17 |
| divider_errors | 0 | 0 |
| divider delay | 113.55 ps | 113.81 ps |

No frequency of the 48-point tuning table moved by more than 0.053 % (band 11, high tap), and no pushing entry by more than 0.0054 %/% (band 12, high tap). The band step now starts at 78 ns instead of 80 ns and its phase ends when the criterion first holds, so the mean of its last 20 periods is taken earlier, while the ring still drifts within 1 %, and band_settle_ns came out 0.9 ns longer. It stays far inside the sequencer's 32 ns. The bench is still 77 s over the 360 s aim at tt under this load. The start-up run's ring-off time and the operating point of every point (0.27 s each) are the largest costs left.
