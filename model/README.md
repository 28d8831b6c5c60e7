# Real-number model

The model closes the loop around the logic's RTL. `txclk_loop` instantiates `txclk_ctrl` from `rtl/` with real-number SystemVerilog models of the detector, pump, filter, vctrl force and ring with its dividers and a reference source. The scenario harness `txclk_model_top` wraps the loop with a register-bus driver that reads its commands from a file, and Verilator builds it into one binary. The bring-up code in `sw/` drives the same loop's register bus from C through its own top, `txclk_bringup_top`. It is event-driven. Nothing is stepped at a fixed time step, and every edge time is exact to the simulator's 1 fs resolution. A cold start to lock costs about 0.1 s of CPU and 1 ms of lock about 16 s.

## Block models

| File | Block | Model |
|---|---|---|
| `pfd_model.sv` | pfd | up rises on ref, dn on fb. Once both are high they stay high for `pfd_overlap_s` and then clear, and edges during the clear are lost. pfd_rst holds both low. |
| `pump_model.sv` | pump | A constant current for each state of up and dn, from `pump_up_a` and `pump_dn_a` at the trim code, plus `pump_leakage_a` at all times. |
| `loop_filter_model.sv` | loop_filter | vctrl and vc1 as two states. For a constant current and a fixed force the filter has an exact solution, so it is recomputed only when one of them changes. vctrl is held at a rail while the net current pushes it outward. |
| `vctrl_force_model.sv` | vctrl_force | While cal_en is high, vctrl and vc1 are each tied to the selected tap through `force_resistance_ohm`. |
| `drift_tracker_model.sv` | drift_tracker and its correction | At every reference rising edge while hold (drift_hold) is low, vdrift steps by i_out × dt / C_drift and is clamped to the rails. i_out is the gm1 curve at vctrl − vmid − offset, sampled at each edge and held until the next. The correction into isum is (1 − w) × correction_a(vdrift) + w × correction_far_a(vdrift). Hold sets vdrift to its zero point and the correction to 0 at once, and the steps start again at the first reference edge after the release. With `release_tau_s`, gm1's current and the correction both enter as 1 − exp(−t / release_tau_s) from the release, because the circuit switches the correction into isum, and gm1 on, through one slow R-C gate. |
| `oscillator_model.sv` | ring, buffer, div2_tspc, prog_div | The ring's phase is the integral of f(band, v_eq(t), w) over the filter's trajectory, by 5-point Gauss-Legendre panels. The next divider edge is found by Newton steps on that integral and found again whenever the trajectory, the correction or the temperature weight changes before it. The output divides by N = 2 × (6 + n_sel) and is delayed by `divider_delay_s`. |
| `reference_source.sv` | bench | The reference at `reference_hz`, with every edge placed from the first one. A pause holds it low, and its edges resume on the same grid. |

The tuning f(band, vctrl) is the quadratic through the three taps of each band. Outside the taps it continues along its tangent as far as the rails, and vctrl cannot pass the rails. The pushing slope scales the frequency when the supply differs from `vdd`, and the model stops if it is needed but absent. After pll_en rises the ring has no frequency until `bias_startup_s` has passed. After a band change it runs at the old band until `band_settle_s` has passed. While div_rst is high the divider output is low, and the first rising edge after its release comes N ring cycles later.

The tuning and the pushing are read at the equivalent control voltage v_eq = vctrl + I_corr / G, because the correction and vtoi's G × vctrl are summed at isum. v_eq equals vctrl without a tracker and while hold is high. The temperature weight w runs from 0 at the corner's temperature to 1 at the far end of the range, and at w = 0 the tuning is the corner's table. At w > 0 the band must be listed in `far`, and f = (1 − w) Q_own(v_eq − w D) + w Q_far(v_eq + (1 − w) D). Q_own is the corner's tuning, Q_far the same law through the far points placed at taps + correction_far_a(vdrift_v) / G, and D the band's `shift_v`. A far table that is the corner's tuning shifted by D gives Q_own(v_eq − w D), so the lock point moves linearly with w. w and the correction change only at reference edges.

The harness delays every logic output by 30 ps before it reaches the analog models. A control that changes at a reference edge is therefore never seen by the detector at that same edge, as in the circuit. drift_hold reaches the tracker's hold the same way, so the tracker is held from reset until the edge after the first lock of each calibration. A manual run drives hold from its own force instead, because the logic stays idle there and would hold the tracker throughout.

## Parameters

The model reads a bench's `model_parameters.json`, the blocks bench's with the whole tuning table or the model bench's (below). `model/run_model.py` writes it out as one `name value` line for each number, and the model stops with the name of any parameter that it needs and does not find.

| Field | Unit | Needed |
|---|---|---|
| vdd, reference_hz, taps_v, oscillator_hz, divider_delay_s | V, Hz, V, Hz, s | always |
| filter (r_ohm, c1_f, c2_f), pump_leakage_a | Ω, F, A | always |
| pfd_overlap_s | s | always |
| pump_up_a, pump_dn_a | A | at the first pump pulse |
| force_resistance_ohm | Ω | when cal_en first rises |
| bias_startup_s | s | when pll_en rises, zero for a bias that is up at once |
| band_settle_s | s | at a band change with the bias running, zero for a band current that settles at once |
| pushing_per_pct | %/% | when the supply differs from vdd |
| tracker: gm1_dv_v, gm1_a, c_drift_f, offset_v, vmid_fraction, zero_v | V, A, F, V, fraction of the supply, V | for a drift tracker |
| tracker: vdrift_v, correction_a, correction_far_a, g_a_per_v | V, A, A, A/V | for a drift tracker |
| tracker: release_tau_s | s | optional, 0 (an entry at once) when absent |
| far: bands, taps_v, oscillator_hz, vdrift_v | band numbers, V, Hz, V | for a temperature weight above 0, with a tracker |
| far: shift_v | V | for each band that runs at a temperature weight above 0 |

gm1_a is the tracker's output current on the rising grid of vctrl − vmid in gm1_dv_v. The two correction curves give the net current into isum at the corner's temperature and at the far end, on the rising grid of vdrift_v. Every curve has 2 to 256 points, is linear between them and is held at its end values outside them. `far` has one row of oscillator_hz, vdrift_v and shift_v for each band in bands, measured at the vctrl points taps_v with vdrift held at vdrift_v. shift_v is D = c_far − c_own, the move of the band's lock point in v_eq from the corner's temperature to the far end at the run's N, and `track` computes it.

An unknown field or a table of the wrong shape stops the runner before the model starts. `corner`, `temp`, `source` and `generated` are carried along and not used, and so are the tracker's `window_fraction` and the far end's `temp`. Without `tracker` and `far` the model runs exactly as before, edge for edge.

Assertions stop the run on a parameter that is absent, not positive or out of range, on taps that do not rise inside the rails, on a band that does not tune upward or extrapolates to no frequency at a rail, and on vctrl or vc1 outside the rails by more than 1 mV. Verilator simulates two states, so an unknown code cannot reach the models. The Icarus reset test checks that every output of the logic is known after reset.

## Running the model

You build the binary into `build/model/` with:

```
make model
```

From Python you call the runner's scenarios. The first two return a dict, and every time in it is taken from the reset release (cold start) or from the first reference edge (manual step).

| Call | Scenario | Returns |
|---|---|---|
| `cold_start(parameters, divide, directory, binary)` | reset, a CTRL write with start and n_sel for N, run until lock or a cycle limit, then `after_lock` more cycles | band, trim, delta, the window counts, lock, fail, STATUS, `lock_rise_s`, `detector_release_s`, drift_hold's level at the reset release and its rises and falls after it, and the reference times and phase errors (feedback minus reference) from the detector's release on |
| `manual_step(parameters, band, trim, divide, vctrl, directory, binary)` | band and trim set, vctrl and vc1 preset, the divider released and the reference placed `phase_step` (400 ps) ahead of its next edge, then `cycles` reference cycles | the phase error of every reference cycle |
| `track(parameters, divide, directory, binary, ramp_s=1e-3, watch_cycles=250)` | the cold start's reset and CTRL write, a wait to lock, then from the rise of lock `watch` and `ramp`, and 5 % of the ramp after it | the cold start's dict with its phase errors up to lock, `release_s` (drift_hold's fall, one reference cycle after lock's rise), `ramp_start_s`, `shift_v` by band, and `watch` |
| `run(parameters, commands, directory, binary)` | a list of the harness commands below | the parsed log |

With `start_hz`, `manual_step` scales the band's tuning so that the ring starts at that frequency, for a comparison started from the transistor run's own vctrl and frequency. With tracker parameters, hold follows the force and is low throughout a manual step, so the tracker runs from its zero point from the first reference edge.

`track` computes `shift_v` for every band in `far` before the run, from both tables at N × `reference_hz`, so the calibration can pick any listed band in the same run. It fails on a picked band that `far` does not list, on a log that ends early and on no lock. Its `watch` holds one array per field, each entry covering `watch_cycles` reference edges.

| Field | Unit | Value |
|---|---|---|
| time_s | s | the edge of the line, from the reset release |
| weight | | w at that edge |
| vctrl_v, vdrift_v, correction_a | V, V, A | at that edge, after the tracker's step |
| phase_error_s | s | the largest \|fb − ref\| since the line before, each feedback edge against the nearer reference edge |
| vctrl_low_v, vctrl_high_v | V | the lowest and highest vctrl at the reference edges since the line before |
| lock_low | | whether lock was low at any of those edges |

Every change of a logic output (lock, fail, band, trim, n_sel, pll_en, div_rst, pfd_rst, cal_en, cal_sel and drift_hold) writes a `state` line with all of them, as the analog models see them after the output delay.

| Command | Action |
|---|---|
| `reference T` | start the reference with its first rising edge at T seconds |
| `reset N` | hold rst_n low for N reference periods, then release it on a falling reference edge |
| `write A D`, `read A` | one register bus cycle |
| `run N`, `run_until_lock N`, `wait_release N` | wait N reference periods, or until lock rises or the detector is released |
| `wait_lock N` | wait until lock rises, at most N reference periods, and go on at the rise itself |
| `ramp T` | take w from 0 to 1 over T seconds from now, and hold it at 1 after |
| `watch K` | from now, log a `watch` line every K reference edges |
| `pause_reference T` | stop the reference for T seconds from now |
| `pin F`, `supply V` | run the ring at F Hz whatever vctrl is (0 ends it), set the supply |
| `manual B T S`, `preset V U`, `release_divider`, `force K` | drive band, trim and n_sel in place of the logic, preset vctrl and vc1, release the divider, force tap K (-1 for off) |
| `phase_step T` | in a manual run, place the first reference edge T seconds ahead of the next divider edge and release the detector 1 ns before it |
| `record 1`, `probe` | log every ref, fb, up and dn edge from now, log vctrl and vc1 now |

The window counts are read from `window_done` and `window_count` inside `txclk_ctrl`, because COUNT alone cannot tell two equal windows apart.

## Model bench

The model bench (`bench/model/model.py`, bench `model`) prints the model's rows loop_bw_mhz, phase_margin_deg and lock_time_us. It measures the force taps and leakage, the pump currents at every trim, the reset overlap, the filter and the force resistance on the transistors as the blocks bench does, and the divider delay at 4 GHz from one count. The oscillator is measured only where the calibration looks. `bench/model/calibration.py`, which the loop bench calls for N = 16 alone, starts from band 0 and band 15 at all three taps and band 8 at the middle tap. It fills the rest of the 16 × 3 table, runs the cold start of every N, and then measures in one batch every point that a search or gain window counted and every tap of each chosen band that is not measured yet. It repeats this until no N visits an unmeasured point, so band, trim and the gain at lock come from measured points only. The fill follows the chain's law, f = A (2 + band + K vctrl)^s with K = G / I_u, fitted to every measured point and corrected at each tap towards the bands measured there. It decides only how many rounds the calibration takes.

The bench gives the model bias_startup_s and band_settle_s as 0. The sequencer waits longer than either, so neither moves the lock time. A band step's settling does shift the ring's phase at the start of the next count window, and a count that lies on the edge between two values can then come out one different. With the blocks bench's tt parameters of commit 71f950f, setting band_settle_s to 0 moved one search count at N = 18 by one without changing its band or trim. With the ff_hot corner set of the first chain (commit 94e778e) it took N = 14 from band 2 and trim 1 to band 1 and trim 2, at the same lock time. The bench writes its own `model_parameters.json`, whose `source.measured_points` lists the measured (band, tap) entries of `oscillator_hz`.

## Logic bench

The logic bench (`bench/logic/logic.py`, bench `logic`) builds the model in its own output folder and runs these cases, each check printed with pass or fail:

- every N at each corner's parameter set in `tests/cases/corners/`: every search window counts more than 0, the band found is within one code of the band whose middle tap is nearest the target, fail is clear, lock comes within 10 µs of the reset release and holds;
- rings too slow and too fast for the rate, and band 15 short at its high tap: fail set and no lock;
- band 0 taken with every bit dropped, and band 15 short at mid but long enough at its high tap: fail clear and lock;
- a ring pinned 0.3 % slow from the detector's release never locks;
- a reference stopped for 1 µs with auto_recal set drops lock within 100 ns, sets ref_lost and relocks within 10 µs of its return;
- 1 ms of clean lock gives no clear and no loss_of_lock;
- an n_sel write while locked changes nothing, and the next start takes it;
- drift_hold is high from the reset release through calibration and acquisition and falls within two reference cycles of lock's rise, in every corner case above, in 1 ms of clean lock and after auto_recal's restart, and stays high with fail in the failing cases;
- in one run at tt and N = 16 without auto_recal, drift_hold stays low through a loss of lock (the ring pinned 1 % slow for 640 cycles) and through a reference stopped for 1 µs, rises with cal_en at a new start and falls again after its lock, and rises with cal_en at a start that fails on a ring pinned at 3 GHz and stays high after it. Every STATUS read of that run shows drift_on as the inverse of drift_hold at the edge that sampled it.

It prints the range of lock times over the corner cases, `failures`, `reset_unknowns` from the Icarus reset test, and last its own CPU time with the build included.

The corner parameter sets in `tests/cases/corners/` are the blocks bench's own parameter files, each naming its run in its first field. The tt set is from the blocks bench at tt on the rebuilt bias chain (isum = I_u × (2 + band) + G × vctrl, with the 8.2 kΩ filter). The ss_hot, ss_cold, ff_cold and ff_hot sets are still those of the blocks run at commit 94e778e, on the first chain (isum = (6 + band) × (I_f + G × vctrl), with the 3.33 kΩ filter), so on the regenerated trim table their trims land on codes 0 to 2 (logic bench, clean-clone CI run of commit 33453d1). They serve the logic bench as oscillator tables that the calibration must handle, and a five-corner blocks run of the rebuilt chain replaces them (`signoff/pending`). `model/make_cases.py` without `--from-run` writes provisional sets instead, fitted to the figures of the first band plan in Oscillator plan changes (Band plan and Tuning gain), with the first plan's filter. You regenerate the cases from a recorded run, every corner or one with `--corner`:

```
build/venv/bin/python -m model.make_cases --from-run build/signoff/txclk.sim.blocks/spec/blocks
```

## Results

These figures come from the model with the RTL, not from transistors. The logic bench's are from the clean-clone CI run of commit 33453d1 (`signoff sim signoff/txclk.toml logic` inside `.ci/run`), on the corner sets of `tests/cases/corners/` described above.

| Figure | Value | Run |
|---|---|---|
| Logic bench | 117 of 117 checks pass, `failures` 0, `reset_unknowns` 0 | logic bench, commit 33453d1 |
| Lock after reset release, 20 corner cases | 5.514 µs, and 5.810 µs at ff_hot with N = 12, where band 0 is counted on its own | logic bench, commit 33453d1 |
| Lock with band 0 taken and the target just above its low tap | 6.322 µs | logic bench, commit 33453d1 |
| Ring pinned 0.3 % slow | lock never rose in 50 µs | logic bench, commit 33453d1 |
| Lock drop after the reference stops | 73.3 ns | logic bench, commit 33453d1 |
| Relock after the reference returns | 5.506 µs | logic bench, commit 33453d1 |
| Largest divider edge error against an independent integration, vctrl relaxing | 0.35 fs | `tests/test_model.py`, commit 60414df |
| Largest phase error difference from an independent event simulation, 20 cycles of a 400 ps step | 0.66 fs | `tests/test_model.py`, commit 60414df |
| vdrift step over 250 cycles against i_out × 1 µs / C_drift, inside the gm1 curve and in saturation | within 1e-12 V | `tests/test_tracker_model.py`, commit eefb93c |
| Lock voltage over a 200 µs ramp on a far table that is the tt tuning shifted by 40 mV, N = 16 | 40.0000 mV, within 0.01 µV of a line | `tests/test_tracker_model.py`, commit eefb93c |

The tracking figures use made-up tracker values on the tt corner set (0.2 µS into 20 pF, a 2 mA/V correction). The tracking run's CPU time was taken at commit eefb93c on a machine loaded by other runs, where the same binary gave 7.0 to 9.1 s for 1.05 ms of plain lock. Counted in instructions by callgrind over 42 µs of lock, the tracking run costs 1.28 times plain lock, and plain lock costs 1.035 times what it did before the tracker was added. The logic bench at tt on commit eefb93c passes 117 of 117 checks with the lock times above. At commit c278923, which adds the drift_hold checks, it passes 148 of 148 with the same lock times, failures 0 and reset_unknowns 0. Against the build of commit 2776f6e, where the tracker's hold was cal_en, the build of commit b05edf7 logs the same edges, windows and states in all 20 corner cases' cold starts and in manual steps with and without a tracker, apart from drift_hold itself and STATUS bit 6.

The lock times follow the calibration's length and not the corner, so every corner case but ff_hot at N = 12 locks at the same time. With the band-search fault `tests/faults/band_search_side.patch` applied to a copy, the same run's faults check reported 61 failed checks.

| Run | CPU time |
|---|---|
| Verilator build | 34.1 s |
| Cold start to lock and 400 cycles after it | 0.05 to 0.11 s |
| Ring pinned slow, 50 µs after calibration | 0.25 s |
| Stopped reference and relock | 0.15 s |
| 1 ms of lock | 9.08 s |
| Tracking run at N = 16, 1 ms ramp, 1.05 ms of lock | 8.8 to 12.9 s |
| Whole logic bench, build included | 46.6 s |

## Linear loop

`model/loop_model.py` gives the crossover, phase margin and closed-loop −3 dB bandwidth of the continuous-time loop (`loop_figures`). With `tracker_hz` it takes the dual-path loop G(s) (1 + ω_t / s), where ω_t = gm1'(0) × Gc / (C_drift × G). `tracker_crossover_hz` gives f_t from the two slopes, and `curve_slope` gives a measured curve's slope at the operating point. A tracker 1000 times below the planned loop's crossover takes 0.0573 ° of margin, which is atan(1/1000), and moves the −3 dB point by 0.05 %.

## Noise budget

`model/noise_budget.py` holds the equations of the jitter budget, and its known-answer tests are in `tests/test_noise_budget.py` and `tests/test_jitter_budget.py`. The blocks bench feeds it with the sources that it measures on the transistors (`bench/noise/ring_noise.py`, `bench/noise/chain_noise.py`, `bench/noise/loop_noise.py`), and `bench/noise/jitter.py` prints jitter_ps, an estimate at N = 16, as Testbenches, section Jitter estimate, describes.

| Function | Use |
|---|---|
| `integrated_jitter` | rms jitter from single-sideband phase noise in dBc/Hz, sqrt(2 ∫ L df) / (2π f0) over 10 kHz to 100 MHz, integrated exactly between points as power laws |
| `impulse_sensitivity` | the ISF Γ = shift × q_max / charge from kicks at fractions of a period, with its Fourier coefficients, Γ_rms and Γ_dc |
| `check_linearity` | fails when kicks of q and 2q do not give shifts a factor of two apart within 5 % of the largest shift |
| `ring_phase_noise` | L(Δf) of the ring from Γ_rms with the white current noise and Γ_dc with the flicker noise of its nodes |
| `oscillator_to_output`, `input_to_output` | the oscillator's noise through 1/(1 + G) and an input-referred source through N G/(1 + G), with G from `loop_model.open_loop` |
| `pump_to_input`, `vctrl_to_input` | pump current noise and filter voltage noise referred to the detector input |
| `isf_at`, `cycle_weights`, `cycle_phase_noise` | the ISF at any phase, the periodic trapezoid weights of the bias points over the cycle, and the ring's 1/f^2 and 1/f^3 phase noise from the ISF-weighted `.noise` at those points, flicker taken per device with its sign |
| `jitter_budget` | every source (oscillator, pump, vctrl, input or output kind) shaped to the locked output, their sum in power, and the jitter of each and of the total |
| `reference_source` | the assumed reference, flat at -150 dBc/Hz at 250 MHz, since the specification gives none |
| `read_noise` | an ngspice `.noise` spectrum written by `wrdata` (frequency in Hz, density per root hertz), which fails on a missing, empty or garbled file |
