# nestring-txclk

nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz, for line rates of 6 to 9 Gb/s. It is a pre-layout design on the ASAP7 predictive FinFET models, low-threshold devices only, for 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica stage and a follower hold the load bias vbp at the replica's low output level, so the swing is set by the tail current and not by the supply, and serializer ripple on vdd cancels to first order without a regulator. Coarse frequency comes from 16 tail-current bands and fine frequency from the control voltage. The loop is a third-order charge-pump PLL with a tri-state detector, a current-steering pump trimmed in 16 steps and a series R-C filter with a shunt C.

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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this machine, on the PATH together with ngspice 45 and the ASAP7 kit in `$PDK_ROOT`. Its configuration is `signoff/txclk.toml`, which includes the specification's limits in `signoff/txclk.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While rows are still pending the verdict is SIGNOFF OPEN.

## Commands

You run the closed loop at one corner with `make loop`, which prints lock, the static phase error and the analog power:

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
