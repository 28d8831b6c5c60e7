# nestring-txclk

nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz for line rates of 6 to 9 Gb/s, and drives a 20 fF serializer clock input. You integrate two parts: the analog macro `txclk_pll`, hand-written SPICE for ngspice on the ASAP7 predictive FinFET models with low-threshold devices only, and its control logic `txclk_ctrl`, synthesisable SystemVerilog clocked by the reference. The design is pre-layout and is specified for 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica stage of the delay cell sets the load bias vbp from its own low output level, and an amplifier in the replica bias holds the tail reference at the same supply-following Vds as the ring's tails, so serializer ripple on vdd cancels to first order without a regulator. Coarse frequency comes from 16 tail-current bands and fine frequency from vctrl, with isum = I_u × (2 + band) + G × vctrl. The loop is a third-order charge-pump PLL with a tri-state detector, a pump of 1.5 µA × (trim + 4) that follows vdd/R and a series R-C filter (8.2 kΩ, 23.1 pF) with a 1.54 pF shunt. After a start the logic brings up the bias, finds the band by a binary search over 64-cycle windows, sets the pump trim from two 256-cycle counts at the ends of the control window (0.29 to 0.64 of vdd), then releases the loop and watches for lock.

## Block diagram

```
 ref ──►┌─────┐ up/dn ┌──────┐ vctrl ┌─────────────┐
        │ pfd │──────►│ pump │──┬───►│ loop_filter │
 fb ───►└─────┘       └──────┘  │    └─────────────┘
  ▲                  trim ▲     ├───► vctrl_force (calibration taps)
  │                       │     ▼
  │                vbn_pump ┌──────┐   isum   ┌──────────────┐ vtail, vbp ┌──────────────┐
  │                       │ │ vtoi │─────────►│ replica_bias │───────────►│ ring, four   │
  │                       │ └──────┘     ┌───►└──────────────┘            │ delay_cells  │
  │                       │     ▲        │                                └──────┬───────┘
  │   ┌──────────┐        │     │  ┌─────┴────┐                                  │
  │   │ bias_gen │── vbn ─┴─────┴─►│ band_dac │◄── band, cal_en                  │
  │   └──────────┘                 └──────────┘      clk_out 20 fF ◄── buffer ◄──┤
  │   ┌──────────┐   ┌───────────┐   ┌──────────────────┐                        │
  └───│ prog_div │◄──│ div2_tspc │◄──│ buffer, drive/16 │◄───────────────────────┘
      │ ÷6 to ÷9 │   └───────────┘   └──────────────────┘
      └──────────┘
```

Each leaf block is one subcircuit in `spice/`, with the reason for each size beside the device. `spice/ring.sp` and `spice/txclk_pll.sp` hold the levels above. `txclk_core` contains the bias, detector, pump, filter and force, `txclk_vco` the bias chain, the drift tracker, the ring and both buffers, and `txclk_oscillator` the VCO with its dividers. The drift tracker adds a slow correction to isum that holds vctrl near the middle of its window as the temperature moves, and drift_hold keeps it at its zero point until the first lock after a calibration. band_dac's unit gates reach their reference through a low-pass of 200 kΩ and 100 pF (about 8 kHz), which is bypassed while cal_en is high, during the bias start and the calibration. The detector's reset path holds two inverters between its NAND and the reset driver, so that both pump branches are fully on at balance before the reset ends the overlap.

## Pins

The macro's pins are those of the subcircuit `txclk_pll`, and bit 0 of each bus is its least significant bit. The control logic's ports are given in Control logic, section Ports. Its band, trim, n_sel, cal_en, cal_sel, drift_hold, pll_en, pfd_rst and div_rst outputs drive the macro pins of the same names, ref_clk is the reference on ref, and fb drives fb_clk.

| Pin | Direction | Use |
|---|---|---|
| ref | in | Reference clock, 250 MHz, into the detector |
| pll_en | in | Bias enable, high to start the bias chain |
| pfd_rst | in | Detector reset, high while the detector is held |
| div_rst | in | Divider reset, high while the divided clock is held low |
| cal_en | in | vctrl force enable, high during calibration |
| cal_sel0, cal_sel1 | in | Force tap (00 low, 01 middle, 10 high) |
| drift_hold | in | Drift tracker hold, high to hold the tracker at its zero point |
| band0 to band3 | in | Tail-current band, 0 to 15 |
| trim0 to trim3 | in | Pump current code, Icp = 1.5 µA × (trim + 4) at 0.7 V |
| n_sel0, n_sel1 | in | Divider code, N = 2 × (6 + n_sel) |
| fb | out | Divided clock, ring frequency / N, to the logic's fb_clk |
| clk_out | out | Half-rate clock to the serializer, rated into 20 fF |
| vctrl | analog | Loop control voltage, brought out for observation (a load on it adds to the filter's shunt C) |
| vdd | supply | Analog supply, 0.7 V ±5 % |
| vss | ground | Analog ground |

## Registers

| Register | Address | Bits | Access |
|---|---|---|---|
| ID | 0x0 | 0x71 | read |
| CTRL | 0x1 | 0 start (clears itself), 2:1 n_sel, 3 manual, 4 auto_recal | read and write |
| STATUS | 0x2 | 0 lock, 1 loss_of_lock, 2 ref_lost, 3 fail, 4 busy, 5 cal_done, 6 drift_on | read, write 1 to clear bits 1 and 2 |
| BAND | 0x3 | 3:0 band found, or the band for manual mode | read and write |
| TRIM | 0x4 | 3:0 trim found, or the trim for manual mode | read and write |
| COUNT | 0x5 | low byte of the last window count | read |
| DELTA | 0x6 | last gain count difference, 0 to 255 | read |

You start a calibration by writing CTRL with start set and the n_sel you want. lock is set after six windows of exactly 64 in a row, and fail is set when the ring cannot reach the rate at band 0 or band 15. With auto_recal set, a loss of lock or a lost reference while locked starts a new calibration. drift_on is set from the reference edge after the first lock of a calibration until the next start, and a loss of lock does not clear it. The sequence, its timing and manual mode are described in Control logic, and the bring-up code that runs it in Bring-up code.

## Results

Every figure below is from the clean-clone CI run of commit 0b4c325 (`.ci/run` with an empty HOME, which runs `make check`), the latest run recorded in `doc/results/`. Apart from CPU times, every figure that the tables below take from the benches' logs equals that of the run of d812f43. The locked limits now judge vctrl_leakage on the leakage bench and jitter on the noise bench, and add the ripple and start-up rows. None of these benches is built, so the run's report holds no value for these rows, and they stand in the pending list. The vctrl_leakage and jitter figures below are those that the pump and blocks benches printed in the same run. Each table holds one source and names the bench that printed each row. Schematic figures are ngspice 45 on the schematic netlists with mismatch off, except where 20 mismatch seeds are named. Model figures come from the real-number model around the RTL, with parameters measured on the transistors in the same bench at the same corner. The jitter is an estimate from simulated sensitivities and device noise through the linear loop. The corners are tt (0.7 V, 25 °C), ss_hot (0.665 V, 125 °C), ss_cold (0.665 V, -40 °C), ff_cold (0.735 V, -40 °C) and ff_hot (0.735 V, 125 °C), each with its own resistor and capacitor spread. How each figure is measured, and the jitter budget by source, are given in Testbenches.

### Schematic

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | at most 3.0 | 1.726 | 1.713 | 1.492 | 1.954 | 2.310 | blocks |
| tuning_high (GHz) | at least 4.5 | 6.498 | 5.676 | 6.080 | 7.734 | 7.428 | blocks |
| band_overlap (%) | at least 10 | 58.62 | 57.97 | 53.82 | 59.96 | 63.32 | blocks |
| supply_pushing (%/%) | at most 0.25 | 0.1244 | 0.1613 | 0.2199 | 0.0902 | 0.0866 | blocks |
| divider_counts (cycles) | 0 | 0 | 0 | 0 | 0 | 0 | blocks |
| reference_spur (dBc) | at most -32 | -83.20 | -91.60 | -84.27 | -80.18 | -84.54 | blocks |
| duty_cycle (%), 20 seeds | 48 to 52, stretch | 48.65 | 48.40 | 48.51 | 48.83 | 48.53 | blocks |
| window_margin_pct (%) | no row | 25.25 | 17.56 | 24.40 | 16.37 | 15.49 | blocks |
| tracker_zero_settle_ns (ns) | no row, at most 256 | 158.2 | 205.1 | 173.1 | 119.0 | 140.0 | blocks |
| dead_zone (ps) | at most 2 | 0.311 | 0.246 | 0.257 | 0.223 | 0.260 | pump |
| offset_mismatch (ps), 20 seeds | at most 40 | 20.76 | 33.12 | 27.16 | 16.67 | 17.99 | pump |
| vctrl_leakage (nA) | at most 5 | 0.660 | 0.553 | 0.600 | 0.790 | 0.780 | pump |
| lock_typical, lock_all_corners | locked | 1 | 1 | 1 | 1 | 1 | loop |
| static_phase_error (ps) | at most 40 | 11.04 | 6.31 | 14.35 | 9.72 | 12.71 | loop |
| power_analog (mW) | at most 20 at tt | 8.139 | not run | not run | not run | not run | loop |

static_phase_error comes from the settling run, whose behavioural divider drives fb with a faster edge than prog_div. prog_div's slower edge delays the detector's DN, so on transistors fb settles earlier and the error is larger than this figure.

The in-lock run at tt draws 8.139 mW from the 0.7 V supply, split by block group as follows.

| Group | Blocks | Power (mW) |
|---|---|---|
| ring | the four delay cells | 3.548 |
| bias | bias_gen, band_dac, vtoi, vctrl_force | 2.938 |
| replica | replica_bias | 0.979 |
| tracker | drift_tracker | 0.542 |
| buffers | the buffer cells (clk_out's and the divider's) | 0.078 |
| pump | pump | 0.044 |
| dividers | div2_tspc, prog_div | 0.009 |
| pfd | pfd | 0.002 |

### Model

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| loop_bandwidth (MHz) | 3 to 8 | 5.062 | 5.242 | 4.971 | 5.187 | 5.761 | model |
| phase_margin (deg) | at least 50 | 61.90 | 60.63 | 61.89 | 60.87 | 61.85 | model |
| lock_time (µs) | at most 10 | 5.514 | 5.514 | 5.514 | 5.514 | 5.810 | model |
| Band/trim at N = 12, 14, 16, 18 | | 3/3 4/5 6/7 8/9 | 3/5 5/7 8/10 10/12 | 4/5 5/7 7/8 9/11 | 1/2 3/3 4/4 6/6 | 0/1 2/3 3/4 5/6 | model |
| model_agreement (%), model against schematic | at most 20 | 7.28 | 5.10 | 7.70 | 7.57 | 7.57 | loop |
| drift_hold (°C) | at least 165 | 165 | 165 | 165 | 165 | 165 | tracking |
| drift_phase_error (ps) | at most 40 | 7.967 | 5.608 | 6.605 | 9.418 | 7.507 | tracking |
| drift_loop_bandwidth (MHz) | 3 to 8 | 6.363 | 4.343 | 7.165 | 7.796 | 3.831 | tracking |
| drift_phase_margin (deg) | at least 50 | 61.46 | 61.61 | 61.00 | 61.81 | 60.78 | tracking |

The trim law targets a 3.7 MHz crossover, so that the codes held while the drift tracker corrects isum keep the far-end bandwidth inside 3 to 8 MHz. The drift rows come from the tracking bench, which calibrates at the corner's temperature, releases the tracker and ramps the temperature in 1 ms to the other end of -40 to 125 °C (tt both ways). Each is the worst over N = 12 to 18, and at tt over both ramps.

### Estimate

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| jitter (ps rms, 10 kHz to 100 MHz, N = 16) | at most 4, stretch 3 | 2.524 | 2.709 | 2.409 | 2.615 | 3.070 | blocks |

The estimate includes the drift tracker as its own source. The stretch aim of 3 ps is missed at ff_hot, which is on the pending list.

### Logic

The logic and flow benches have no process corner and run once. Their rows are judged at tt.

| Row | Limit | Value | Bench, source |
|---|---|---|---|
| logic_bench (failed checks) | 0 | 0 | logic, model around the RTL |
| logic_reset (unknown outputs) | 0 | 0 | logic, RTL in Icarus |
| logic_setup_slack (ns) | at least 0 | 0.880 | flow, routed, worst of SS and FF Liberty |
| logic_hold_slack (ns) | at least 0 | 0.005 | flow, routed, worst of SS and FF Liberty |
| logic_routing (violations) | 0 | 0 | flow, routed |
| power_logic (mW) | at most 20 | 0.2113 | flow, routed, TT Liberty at 250 MHz |

The goal power_total_mw, power_analog plus power_logic, came out at 8.35 mW against at most 20 mW.

### CPU time

`make check` took 1803 s of wall time and 180.0 CPU-minutes in all (user 178m15.9s, system 1m46.4s, the `times` line of `.ci/run`) on eight cores, with nothing else running beside it. That is 0.04 CPU-minutes above the 180 that land within 120 minutes on a 2-core machine, and the run was not repeated pinned to two cores (`taskset -c 0,1`), so the 100 minutes there are not measured. The table gives each bench's CPU seconds, the sums of the cpu_s that each bench's log prints (for the loop bench, its two runs, and for the logic bench its finished line). Tests, builds and signoff's own work make up the rest.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|
| blocks | 840 | 789 | 912 | 785 | 728 | 4055 |
| tracking | 356 | 220 | 315 | 270 | 203 | 1364 |
| loop | 251 | 247 | 258 | 240 | 249 | 1245 |
| pump | 165 | 130 | 169 | 196 | 163 | 823 |
| model | 123 | 97 | 142 | 113 | 98 | 573 |
| flow | 573 | | | | | 573 |
| logic | 46 | | | | | 46 |
| fault filter_resistor (model bench) | 123 | 104 | 152 | 114 | 90 | 583 |
| fault flow_hold_repair (flow bench) | 525 | | | | | 525 |
| fault band_search_side (logic bench) | 58 | | | | | 58 |

The pump fault ran no bench, because its row vctrl_leakage now has the leakage bench, which is not built; in the run of d812f43 it cost 825 CPU-seconds on the pump bench. The code of the benches is the same as in the run of d812f43, which cost 265.9 CPU-minutes in 2500 s with a tracking bench run beside it for its first few minutes. Each bench took 0.65 to 0.90 times its CPU time there, so the load and the machine move these figures by up to a third. The CPU time stands in the pending list.

### What was not run

No analog block is laid out, so no figure comes from an extracted netlist and no DRC or LVS has been run on the analog blocks. The flow's own LVS step fails as installed and is not run. The jitter is estimated at N = 16 only. `make wireload` has not been run on the present bias chain or with the drift tracker, and `make isf-check` has not been run on the present delay cell. The fractional-N mode and its bench are not built, nor are the leakage, noise, ripple and start-up benches on which the locked limits now judge vctrl_leakage, jitter and the ripple and start-up rows.

## Commands

You run the project's tests, the whole sign-off and then the pending list with `make check`, which is also what CI runs. You run one bench at a corner with the targets below. `CORNER=ss` runs both slow corners and `CORNER=ff` both fast corners, each under its own name, in one signoff call, so every corner's run folder stays until that bench runs again. An unknown corner stops make before anything is written.

```
make check
make blocks CORNER=ff
make loop CORNER=ss
```

signoff prints a bench's figures only when it ends, so each bench target first names every corner's live log (for example `build/signoff/txclk.sim.loop/spec/loop/ss_hot/command.log`), which you can follow with `tail -f`. Every target creates a Python environment in `build/venv` from `requirements.txt` and builds the model on first use.

| Target | What it runs |
|---|---|
| `make check` | the tests in `tests/`, the model build, `signoff run signoff/txclk.toml`, and the pending list |
| `make blocks` | the blocks, pump and model benches at the corners of CORNER, which also write the model's parameters |
| `make tracking` | the tracking bench at the corners of CORNER: the drift tracker on transistors, the far end's oscillator points and the model's 1 ms temperature ramps |
| `make loop` | the loop bench at the corners of CORNER: calibration in the model, the settling run and ten cycles on transistors |
| `make loop-step-check` | the loop bench with the settling run repeated at a 5 ps cap over 110 cycles, which fails when the two differ by 1 ps or more (about 160 CPU-seconds more at tt) |
| `make loop-full` | the whole loop on transistors for 250 reference cycles (hours of CPU) |
| `make loop-bringup` | the behavioural loop and each swap to transistors, as in Loop bring-up |
| `make noise` | the blocks bench at the corners of CORNER with its jitter budget by source, and at tt the phase-noise plot `doc/phase_noise_tt.png` |
| `make tuning` | the blocks bench at one corner and its tuning-curve plot in `doc/` |
| `make wireload` | the blocks, model, pump and loop benches at every corner (or at CORNER) at wire_scale 1 and 2, and the table `doc/wireload.md` |
| `make isf-check` | the ring's ISF against a transient with a seeded noise current at CORNER, into `doc/isf_check.md` (about 15 CPU-minutes) |
| `make model` | the Verilator build of the model around the RTL |
| `make bringup` | the C bring-up code on the model at RATE (6G, 7G, 8G or 9G) and CORNER |
| `make record RUN=DIR` | copies the small result files of a sign-off run folder (`build/signoff/txclk` of a clean clone's CI run) into `doc/results/` |
| `make datasheet` | the lock transient plot `doc/lock_transient_tt.png` from the model with the recorded tt parameters, then `doc/datasheet.md` from `doc/results/` and the committed documents |
| `make rtl-lint`, `make rtl-synth`, `make rtl-table` | Verilator lint with -Wall, Yosys synthesis onto the ASAP7 cells, and the trim table from its generator |
| `make flow` | the flow bench, the control logic through the stock OpenROAD flow timed at the slow and fast corners (about 10 CPU-minutes) |
| `make flow-picture` | the routed layout picture `doc/flow_layout.png` from the last flow run |

## Sign-off

The project needs `signoff`, the sign-off command of this machine, on the PATH together with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the flow in `$FLOW_HOME`, and the ASAP7 kit in `$PDK_ROOT`. Its configuration is `signoff/txclk.toml`, which includes the specification's limits in `signoff/txclk.limits.toml`. The last line of a run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and SIGNOFF FAIL that something else failed.

The configuration holds four faults. Each is a patch that signoff applies to a copy of the project, that says in its first lines that it is a deliberate test bug, and that must fail its row.

| Fault | Slip | Must fail |
|---|---|---|
| band_search_side | the band search keeps a bit on the wrong side of the count | logic_bench |
| filter_resistor | the filter resistor left at its former 3.33 kΩ | phase_margin, through the model bench |
| pump_dummy_on_idle | the pump's UP dummy switch wired to the idle node | vctrl_leakage |
| flow_hold_repair | the flow left at its stock repair of the slow corner alone, without the hold margin | logic_hold_slack |

The filter and pump faults replace the specification's detector and trim faults, for the reasons in Oscillator plan changes, sections Detector fault and Trim fault.

In the recorded run of 0b4c325 every row of the specification that is built met its limit at every corner, and three of the four faults were caught. The band search fault gave 79 failed checks, the filter resistor fault took phase_margin to 34.9 to 45.3 degrees at every corner on the model bench, and the hold repair fault gave -0.0009 ns of hold slack. The pump dummy switch fault could not fail vctrl_leakage, whose leakage bench is not built; in the run of d812f43, on the pump bench, it took vctrl_leakage to 260 to 971 nA. The run ended SIGNOFF OPEN, because the rows whose benches are not built (the fractional-N, ripple and start-up rows, vctrl_leakage and jitter) and the pump fault are on the pending list. The stretch aim of the jitter row was missed at ff_hot (3.070 ps against 3 ps).

### Pending list

`signoff/pending` lists what is not met or not built yet, and `make pending` prints it.

Besides the fractional-N rows, whose mode is not built, it holds the rows that the locked limits now judge on benches not built yet (vctrl_leakage on the leakage bench, jitter on the noise bench, ripple_pushing on the ripple bench, startup_settle and startup_gain on the start-up bench, and the stretch rows of the noise and ripple benches as stretch-rows-not-built), the pump fault, which cannot fail vctrl_leakage until the leakage bench is built, the findings of the design review of the built design at af41087 (ripple-rejection, fb-rate-at-vdd, bias-chain-idle-current), the drift tracker's open review findings (tracker-seed-spread, tracker-noise-share, tracker-power, vtoi-above-window, tracker-sink-stalls-ring), the jitter's stretch aim at ff_hot, the CI run's CPU time, the blocks bench's want of its own time-out (bench-minutes), checks not built yet (noise-budget, bias-gen-power-down-seeds, calibration-to-tracking-shift) and runs not repeated on the present design (wireload-rebuilt-chain, isf-check-fourfold-cell, oscillator-step-accuracy, logic-corner-cases, bias-chain-deck-failed-points, bias-chain-supply-share) and the model's first divider edge (model-divider-first-edge). The datasheet lists every item with its reason.

## Documents

| Document | Where |
|---|---|
| Testbenches, what each bench runs and how each figure is defined | `doc/benches.md` |
| Control logic, with its ports, sequence and checks | `rtl/README.md` |
| Real-number model, with the model, logic bench and noise budget | `model/README.md` |
| Bring-up code | `sw/README.md` |
| Logic layout | `flow/README.md` |
| Datasheet, generated by `make datasheet` from the recorded run | `doc/datasheet.md` |
| Recorded run of 0b4c325, written by `make record` | `doc/results/` |
| Oscillator plan changes, the changed plan and its reasons | `doc/plan_changes.md` |
| Design review, with the later reviews' cases and the drift tracker's two reviews | `doc/design_review.rst` |
| Supply pushing and jitter attempts | `doc/attempts/` |
| Design failures, each with its cause and fix | `doc/failures/` |
| Loop bring-up | `doc/bringup.md` |
| ISF check against a seeded noise current, on the first delay cell | `doc/isf_check.md` |
| Wire load, from `make wireload` at commit 6b156f5 on the first bias chain | `doc/wireload.md` |
| Tuning curves at tt, from the blocks bench's `tuning.txt` in the CI run of 33453d1 | `doc/tuning_tt.png` |
| Phase noise by source at tt, from the blocks bench's `noise_budget.json` in the CI run of 33453d1 | `doc/phase_noise_tt.png` |
| Lock transient from a cold start at tt (model) | `doc/lock_transient_tt.png` |
| Routed logic layout | `doc/flow_layout.png` |
