# nestring-txclk

nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz, for line rates of 6 to 9 Gb/s. It is a pre-layout design on the ASAP7 predictive FinFET models, low-threshold devices only, for 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica stage and a follower hold the load bias vbp at the replica's low output level, so the swing is set by the tail current and not by the supply, and serializer ripple on vdd cancels to first order without a regulator. The first cut does not reach that aim yet, and its measured supply pushing is in the results below. Coarse frequency comes from 16 tail-current bands and fine frequency from the control voltage. The loop is a third-order charge-pump PLL with a tri-state detector, a current-steering pump trimmed in 16 steps and a series R-C filter with a shunt C.

## Block diagram

```
 ref ──►┌─────┐ up/dn ┌──────┐ vctrl ┌─────────────┐
        │ pfd │──────►│ pump │──┬───►│ loop_filter │
 fb ───►└─────┘       └──────┘  │    └─────────────┘
  ▲                  trim ▲     ├───► vctrl_force (calibration taps)
  │                       │     ▼
  │                 vbn_pump ┌──────┐ isum ┌──────────────┐ vtail, vbp ┌──────────────┐
  │                       │  │ vtoi │─────►│ replica_bias │───────────►│ ring, four   │
  │                       │  └──────┘  ┌──►└──────────────┘            │ delay_cells  │
  │   ┌──────────┐        │   band ──► band_dac                        └──────┬───────┘
  │   │ bias_gen │── vbn ─┴────────────────┘                                  │
  │   └──────────┘                                      clk_out 20 fF ◄── buffer ◄─┤
  │   ┌──────────┐   ┌───────────┐   ┌────────┐                                  │
  └───│ prog_div │◄──│ div2_tspc │◄──│ buffer │◄─────────────────────────────────┘
      │ ÷6 to ÷9 │   └───────────┘   └────────┘
      └──────────┘
```

Each leaf block is one hand-written subcircuit in `spice/`, with the reason for each size beside the device. `spice/ring.sp` and `spice/txclk_pll.sp` are the levels above. The control logic (band search, gain trim, lock detection, registers) is planned as synthesisable SystemVerilog and is not built yet.

## Results

Every figure below comes from a simulation of the schematic netlists in ngspice 45 with mismatch off. No layout exists yet, and nothing here is from the model, which is not built yet. Each figure names its run as bench, corner and commit. The rows that are not met or not built yet are listed in `signoff/pending`.

The figures at tt come from `make tuning` and `make loop`. The other corners come from the clean-clone CI run of commit 6414aa4 (`signoff run signoff/txclk.toml`), which gave the same figures at tt.

| Figure | Value at tt | Limit | Source | Run (bench, corner, commit) |
|---|---|---|---|---|
| Lowest frequency, band 0 at 0.29 vdd | 2.020 GHz | at most 3.0 GHz | schematic | blocks (oscillator part), tt, 6414aa4 |
| Highest frequency, band 15 at 0.64 vdd | 5.673 GHz | at least 4.5 GHz | schematic | blocks (oscillator part), tt, 6414aa4 |
| Smallest overlap of adjacent bands | 59.2 % | at least 10 % | schematic | blocks (oscillator part), tt, 6414aa4 |
| Supply pushing, worst band (band 15) | 0.617 %/% (not met) | at most 0.25 %/% | schematic | blocks (oscillator part), tt, 6414aa4 |
| Oscillator gain at lock, band 7 | 2.172 GHz/V | none | schematic | loop, tt, 5c6d32d |
| Band and trim chosen for N = 16 | band 7, trim 6 | none | schematic | loop, tt, 5c6d32d |
| Lock from a 400 ps reference lead | locked | locked | schematic, settling and in-lock runs | loop, tt, 5c6d32d |
| Static phase error | 7.91 ps | at most 40 ps | schematic, settling run | loop, tt, 5c6d32d |
| Feedback edges in 10 cycles on transistors | one in every reference period | one each | schematic, in-lock run | loop, tt, 5c6d32d |
| vc1 change for a 50 ps reference lead | +0.350 mV | positive | schematic, in-lock run | loop, tt, 5c6d32d |
| Analog power in lock, 4 GHz, buffer into 20 fF | 0.688 mW | at most 20 mW | schematic, in-lock run | loop, tt, 5c6d32d |

| Corner | Band, trim | Gain at lock | Static phase error | Locked | Power | fmin, fmax | Overlap | Pushing |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 6 | 2.17 GHz/V | 7.91 ps | yes | 0.688 mW | 2.02, 5.67 GHz | 59 % | 0.62 %/% |
| ss_hot | 9, 15 | 0.90 GHz/V | 6.56 ps | yes | 0.768 mW | 2.11, 4.58 GHz | 41 % | 1.21 %/% |
| ss_cold | 12, 7 | 1.88 GHz/V | 8.93 ps | yes | 0.592 mW | not measured | not measured | not measured |
| ff_cold | 5, 2 | 3.40 GHz/V | 7.27 ps | yes | 0.669 mW | 2.20, 6.65 GHz | 70 % | 0.33 %/% |
| ff_hot | 2, 4 | 2.59 GHz/V | 7.48 ps | yes | 0.798 mW | 2.998, 7.24 GHz | 48 % | 0.60 %/% |

Every figure in the corner table is schematic, from the loop bench and the oscillator part of the blocks bench in that CI run. Static phase error is from the settling run and power from the in-lock run. The oscillator bench stopped at ss_cold, because band 0 at the low tap was too slow to give ten ring periods in its 5.5 ns window. Supply pushing misses its limit at every corner measured. The loop at ss_hot locks with trim 15, the largest current that the trim table holds, because the measured gain there is less than half of tt's.

The loop bench runs the specification's two runs, because the whole loop on transistors takes far more than 25 CPU minutes a corner. The settling run has every block on transistors except the oscillator and dividers, which are behavioural and fitted to the oscillator runs at the same corner. It runs 250 reference cycles. The in-lock run puts every block on transistors for ten reference cycles, starting from the locked control voltage. At tt the settling run took 847 s of CPU for 203 142 steps, and the in-lock run took 257 s for 20 290 steps and 65 423 Newton iterations. The whole loop on transistors was run once at tt for 250 reference cycles at most 2 ps a step (netlists of commit 81d16be, before div2_tspc ran through reset). It locked with a static phase error of 11.1 ps and drew 0.687 mW, after 6707 s of CPU, 503 120 steps and 1 628 502 Newton iterations. The bring-up from behavioural blocks is in `doc/bringup.md`, the tuning curves are in `doc/tuning_tt.png`, and the design review is in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, on the PATH together with ngspice 45 and the ASAP7 kit in `$PDK_ROOT`. Its configuration is `signoff/txclk.toml`, which includes the specification's limits in `signoff/txclk.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While rows are still pending the verdict is SIGNOFF OPEN.

## Commands

You run the closed loop at one corner with `make loop`, which prints lock, the static phase error and the analog power. It exits non-zero while a row of its bench, such as model agreement, is not measured yet:

```
make loop CORNER=tt
```

The corners are tt, ss_hot, ss_cold, ff_cold and ff_hot. An unknown corner stops with the list before anything is written.

You run the project's tests, the whole sign-off and then the pending list with `make check`, which is also what CI runs:

```
make check
```

Both targets create a Python environment in `build/venv` from `requirements.txt` on first use.

| Target | What it runs |
|---|---|
| `make loop` | the loop bench at one corner: calibration, the settling run and ten cycles on transistors |
| `make check` | the tests in `tests/`, `signoff run signoff/txclk.toml`, and the pending list |
| `make tuning` | the oscillator part of the blocks bench at one corner, and its tuning-curve plot in `doc/` |
| `make loop-full` | the whole loop on transistors for 250 reference cycles (hours of CPU) |
| `make loop-bringup` | the behavioural loop and each swap to transistors, as in `doc/bringup.md` |
