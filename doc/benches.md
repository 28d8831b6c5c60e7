# Testbenches

The figures of nestring-txclk come from six benches that signoff starts from the project's root with the configuration `signoff/txclk.toml`. The blocks, model, pump, loop and logic benches run as `build/venv/bin/python -m bench.txclk_bench BENCH`, and the flow bench as `build/venv/bin/python -m flow.run_flow`. Each bench runs every simulation whose figures it prints in its own run folder, and no result is kept between runs or handed from one bench to another. The pump, blocks, model and loop benches therefore each run the detector and pump parts that they need at a corner.

The analog benches run ngspice 45 with one thread on the schematic netlists of `spice/`, at the corner's process, supply and temperature, with the corner's res_scale, cap_scale and wire loads. Mismatch is off except where a bench names its seeds (seeds 1 to 20 at vth_sigma). A figure is schematic when ngspice gives it on transistors, model when it comes from the real-number model around the RTL, and an estimate when it comes from simulated sensitivities and device noise. Every figure below names its run as bench, corner and commit. The figures that signoff judges are given at every corner in nestring-txclk, section Results.

## Pump bench

The pump bench measures the detector, pump, filter and vctrl force on the cells bias_gen, pfd, pump, loop_filter, vctrl_force and vtoi. It runs these parts in order:

1. The force at the low, middle and high taps, with the idle current into vctrl at each tap.
2. Force steps from the high tap to the low tap, back to the high tap and then to the middle, each held for 64 ns. The error of vctrl and vc1 is read 50 ns after each step, where the 256-cycle gain count starts (force_vctrl_error_mv, force_vc1_error_mv).
3. The pump current at trim 0 and 15, with Icp R / vdd at each.
4. A dead-zone sweep at the middle tap and trim 0, in steps of 0.5 ps placed symmetrically about balance.
5. The offset over 20 mismatch seeds at the three taps.

A detector and pump whose sweep shows no balance leave the dead zone and the offset unmeasured, so those rows print nothing and fail while the rows measured before them still count.

| Figure | Definition |
|---|---|
| leakage_na | magnitude of the net current into vctrl with the pump idle and the force off, the worst of the three taps |
| dead_zone_ps | span of phase error around balance where the pump's charge is under half its linear value |
| static_offset_ps | magnitude of the phase error at zero net charge, the worst of 20 seeds at the three taps |
| charge_gain_over_icp | slope of the swept charge against phase error, over Icp at trim 0 |
| reset_overlap_ps | the detector's reset overlap in the sweep's cycle nearest balance |
| up_pulse_ps, dn_pulse_ps | time that the branch's switch input (upb for UP, dn for DN) spends past half swing in that cycle |
| up_on_ps, dn_on_ps | time that the branch's switch current stays within 10 % of the current that its idle switch carries at rest |

A branch counts as fully on when it holds the 10 % band for at least 10 ps. Each branch overshoots to about twice its rest current as it switches on, so a pulse that only reaches the rest current is not yet on. The detector's two-inverter reset delay is there to keep both branches fully on at balance, for the reasons in the design failure note Detector's overlap ends while the pump branches still settle.

These figures are the pump bench's in the clean-clone CI run of commit 33453d1 (schematic, wire_scale 1).

| Corner | reset_overlap_ps | up_pulse_ps | dn_pulse_ps | up_on_ps | dn_on_ps | charge_gain_over_icp |
|---|---|---|---|---|---|---|
| tt | 63.3 | 66.30 | 65.89 | 27.9 | 28.9 | 1.054 |
| ss_hot | 90.6 | 93.98 | 95.39 | 48.1 | 45.3 | 1.013 |
| ss_cold | 66.15 | 68.72 | 68.99 | 26.1 | 29.7 | 1.027 |
| ff_cold | 46.5 | 49.56 | 47.79 | 20.4 | 22.0 | 1.092 |
| ff_hot | 61.8 | 65.80 | 65.50 | 32.8 | 31.0 | 1.080 |

## Blocks bench

The blocks bench runs on all twelve cells. It measures the detector parts as the pump bench does (taps, pump currents at every trim, reset overlap, filter fit and force resistance), then the oscillator, the bias start-up, the ring's start-up gain and the dividers. It writes these into its `model_parameters.json` and runs the model's cold start for every N on its whole tuning table. It logs each N's lock point (band, trim, lock voltage and oscillator gain) and uses those points for the control window, the reference spur, the duty cycle and the jitter estimate. The blocks bench no longer prints the model's rows, which come from the model bench.

### Oscillator

The oscillator part measures every band at the force's three taps, rounded to 0.1 mV, and every point again with the supply at 1.01 of vdd. Each point's frequency is the mean of three ring periods after two settling crossings. The bench fails when a band does not tune upwards or the bands are out of order, and it writes the table to `tuning.txt`.

Every point runs the drift tracker as just released, drift_hold low and vdrift forced through 1 kOhm at the zero point that an operating point with drift_hold high gives at the start of the same ngspice run. The points at 1.01 of vdd keep vdd - vdrift of the nominal supply's zero point, because C_drift is tied to vdd, so their pushing includes the correction's own supply sensitivity. The first point is also measured on the cells as drawn, and the bench fails when the merged cells move its frequency by more than 1e-3 or the tracker's zero point by more than 0.1 mV. A run's first point has no earlier point to be sized from, so it pauses after 5.9 ns unless the caller gives its expected frequency. The check on the cells as drawn takes the merged point's own period, and the control window each band's fit.

| Figure | Row | Definition |
|---|---|---|
| fmin_ghz | tuning_low | band 0 at the low tap, the lowest frequency over the control window (0.29 to 0.64 of vdd) |
| fmax_ghz | tuning_high | band 15 at the high tap |
| band_overlap_pct | band_overlap | the least overlap of two adjacent bands, in percent of the lower band's span |
| supply_pushing | supply_pushing | the worst magnitude over all 48 points of the frequency change per 1 % of supply, with vctrl held at its absolute value |

In the clean-clone CI run of commit 33453d1 the worst pushing lay at band 15 at every corner, at the middle tap at tt and ff_cold, the low tap at ss_hot and ff_hot and the high tap at ss_cold.

### Bias start-up and ring start-up gain

The bias start-up run takes no operating point. It starts with every node at 0 V, ramps the supply from 0 V to vdd over 10 ns with the band bits and the control voltage on it, and raises pll_en at 12 ns with a 100 ps edge. cal_en is held high, as the sequencer holds it from the bias wait to the end of the gain trim, so band_dac's low-pass is bypassed. One nanosecond after pll_en rises, 0.1 fC is put into clkp, under 1 mV on the output node, because a noiseless symmetric ring can rest at its balanced point. The run takes the merged cells. bias_startup_ns runs from pll_en's rise to the end of the last ring period that lies more than 1 % from the mean of the last 20 periods, and band_settle_ns is the same time after the step from band 7 to 8 at the middle tap. drift_hold is high through the run and vdrift is free, and tracker_zero_settle_ns is the time from pll_en's rise until vdrift stays within 1 mV of the zero point that an operating point at the start of the same run gives. The run goes on after the ring's phases until vdrift has stayed within 1 mV for 20 ns. The bench fails when the start-up exceeds 200 ns, a band step exceeds the sequencer's 32 ns wait, or vdrift's settling exceeds its 256 ns bias wait. At commit 2bdd1b2 tracker_zero_settle_ns was 132.88 ns at tt and 157.20 ns at ss_cold. `TXCLK_BAND_STEPS=ends` adds the steps from band 0 to 1 at the low tap and from 14 to 15 at the high tap.

The bench also opens the ring between its fourth and first stages, holds every node at the closed ring's balanced point and reads the gain round the loop where its phase first reaches 360 degrees. ring_startup_gain is the least of band 0 and band 15 at the outer taps and band 7 at the middle tap, and the bench fails under 1.5.

These figures are the blocks bench's in the clean-clone CI run of commit 33453d1 (schematic).

| Corner | bias_startup_ns | band_settle_ns | ring_startup_gain | Weakest bias point |
|---|---|---|---|---|
| tt | 93.63 | 0.43 | 705 | band 15, high tap |
| ss_hot | 128.12 | 0.79 | 82.0 | band 0, low tap |
| ss_cold | 95.72 | 0.35 | 5186 | band 15, high tap |
| ff_cold | 67.18 | 0.16 | 3320 | band 15, high tap |
| ff_hot | 88.94 | 0.29 | 69.7 | band 0, low tap |

The start-up lies inside the sequencer's 256 ns bias wait with at least 127 ns to spare, and every band step far inside its 32 ns wait.

### Dividers

The divider part clocks the divider buffer, div2_tspc and prog_div at 1.1 times the corner's fmax from a ring stage at the ring's fastest bias, whose vtail and vbp come from an operating point of the bias chain on the merged cells. It steps through eight reset windows in one transient, each N twice, and holds div_rst for one locked reference cycle (N clocks) in each. The eight releases lie a quarter clock period apart and cover a whole period of half, so each N is released once in either half of it. Each window counts two output periods between the clock edges that caused them, and divider_errors is the number of wrong periods. The delay of each window's first edge is read against the mean delay of the later ones, divider_first_edge_ps is the latest over the eight windows, and the bench fails above 3 ps. In the clean-clone CI run of commit 33453d1 divider_first_edge_ps was 0.01 to 0.22 ps (0.09 ps at tt).

### Control window after calibration

After the model's calibration the bench runs the oscillator again at each N's chosen band with the supply at 0.665 V and 0.735 V, at the corner's temperature. These points take the oscillator part's merged cells, which that part has already held to the cells as drawn in the same run, so the check is not repeated. A supply end that is the corner's own supply is the calibration's own condition, and its lock voltage is the model's. Each other lock voltage comes from two points. The first is at the calibration's lock voltage, and the second a quarter beyond the voltage that the first predicts along the band's tuning. The band's curvature from its three taps is taken as known, and the line through the two points with that curvature gives the lock voltage. The target must lie between the two points' frequencies, and a condition whose points do not bracket it takes more points, four at most, before the bench fails.

window_margin_pct is the smaller distance from the lock voltage to either end of the control window (0.29 to 0.64 of the run's vdd), in percent of the window's width, at the worst N and supply end. It has no row in the specification. The log gives every N and condition, and the part prints its own CPU time as window_cpu_s.

In the clean-clone CI run of commit 33453d1 the margin at the calibration's own lock points was 30.3 to 50.0 % at every corner and N, and a supply end moved the lock voltage by 2 to 23 mV. That run still held temperature conditions, so its window_margin_pct is not the figure that the bench prints now. With the supply ends alone the blocks bench at tt of commit 9ceae86 gave 25.35 % (N = 14, 0.665 V) from 17 oscillator points in 33.8 s of CPU time. Temperature drift is not measured by any bench on main (Sign-off in nestring-txclk gives the open item).

### Reference spur

The detector, pump and filter run on transistors with the force off and the gates of vtoi and the drift tracker on vctrl, at each N's lock voltage and trim, with the feedback trailing the reference by the pump's balance phase at trim 0. The ripple on vctrl is read over two reference periods after two, with the drift from any residual net charge taken off. Each harmonic A_k at k = 1, 2 and 3 times the reference gives a sideband of 20 log10(Kvco A_k / (2 k f_ref)) with the oscillator gain at that lock point. spur_dbc is the highest over the harmonics and the four N. The runs take every cell merged except the pump. In copies of the blocks bench's N = 18 run at tt of commit 2a0818f, the merged pump moved the spur by 0.095 dB, while the other merged cells moved it by 0.0006 dB and cut the run's CPU time to about a third. The blocks bench at tt of commit 93ef440 printed the spur of 2a0818f again (-83.20 dBc).

### Duty cycle

duty_pct is the clock buffer's duty cycle into 20 fF over 20 mismatch seeds at vth_sigma, the seed with the least margin to 48 and 52 %. Each seed runs the buffer alone, driven by one period of the ring's own clkp and clkn at the N = 16 lock point (from a nominal oscillator run, written as its first 15 harmonics) through the ring node's output resistance, which the same run measures. The count starts after 16 periods and covers 10. The ring's own mismatch is left out, because the buffer on the whole ring needs about 27 periods to settle, about 14 s of CPU a seed. A 40-period run of the whole oscillator at tt without mismatch put the buffer at 49.79 %, against 49.87 % for the same buffer in this bench (commit 260073f, on the first delay cell). In the clean-clone CI run of commit 33453d1 the buffer at tt gave 49.89 % without mismatch.

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter_ps is an estimate from simulated sensitivities and device noise. The bench takes it at N = 16 (4 GHz), at the band, trim and lock voltage that the model's calibration chose at that corner. Every source below is a density that the linear loop after trim shapes to the output, and the sum is integrated from 10 kHz to 100 MHz. No transient's own jitter enters the figure. The equations are in Real-number model, section Noise budget.

| Source | How the bench measures it | Path to the output |
|---|---|---|
| Ring, white and flicker | The ISF of stage 1's outp and tail node from 23 charge kicks in one transient on transistors (14 phases at outp, 5 at the tail, 4 repeated at twice the charge, which must stay within 5 % of linear). `.noise` of one delay_cell at 16 bias points of the cycle with every node held, the pin currents weighted by the ISF and each device's flicker taken with its sign, times four stages. | free-running oscillator, through 1/(1 + G) |
| bias_gen, vtoi, band_dac | `.noise` of the chain into a held isum, split by block from the per-device shares, through the ring's gain in isum | free-running oscillator |
| drift_tracker | the same run, with the tracker's correction into isum and vdrift on C_drift with gm1's output on it (a 1 MH choke to its zero point sets the operating point), together with vctrl_force's noise, which reaches isum only through vmid | free-running oscillator |
| replica_bias | `.noise` of its own devices, weighted by the ring's gains in vtail and in vbp, which oscillator points with small currents injected into both nodes measure | free-running oscillator |
| Loop filter and force | `.noise` at vctrl with the pump open and the force off | through 2 pi Kvco / s |
| Pump | `.noise` with UP and DN on and with both off, weighted by the reset overlap's share of the reference period | through Icp |
| Divider and detector | per-edge jitter of each switching node on the feedback path and in the detector, from its devices' `.noise` at the crossing over its slew | detector input |
| Clock buffer | the same for the buffer into 20 fF | added at the output |
| Reference | assumed flat at -150 dBc/Hz at 250 MHz, because the specification gives none | detector input |

The table gives each source's own jitter through the loop from the clean-clone CI run of commit 33453d1 (blocks bench, N = 16, estimate, recorded in `doc/results/noise_budget_*.json`). The shares add in power to jitter_ps. The ring's own white noise leads at every corner, and bias_gen's share is small because band_dac's low-pass takes its noise off the static current.

| Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ring white | 1.72 ps | 1.94 ps | 1.65 ps | 1.69 ps | 2.08 ps |
| replica_bias | 0.93 ps | 0.98 ps | 0.94 ps | 0.92 ps | 1.01 ps |
| vtoi | 0.79 ps | 0.75 ps | 0.74 ps | 0.85 ps | 0.94 ps |
| loop filter and force | 0.77 ps | 0.79 ps | 0.69 ps | 0.77 ps | 0.99 ps |
| band_dac | 0.52 ps | 0.54 ps | 0.53 ps | 0.50 ps | 0.53 ps |
| pump | 0.24 ps | 0.30 ps | 0.24 ps | 0.21 ps | 0.27 ps |
| divider and detector | 0.23 ps | 0.40 ps | 0.21 ps | 0.15 ps | 0.26 ps |
| ring flicker | 0.09 ps | 0.11 ps | 0.14 ps | 0.07 ps | 0.06 ps |
| reference | 0.08 ps | 0.08 ps | 0.08 ps | 0.08 ps | 0.08 ps |
| clock buffer | 0.03 ps | 0.06 ps | 0.03 ps | 0.02 ps | 0.04 ps |
| bias_gen | 0.01 ps | 0.02 ps | 0.01 ps | 0.01 ps | 0.02 ps |

With the drift tracker in the chain and the 3.7 MHz trim table, the blocks bench (commit 2bdd1b2) gave the tracker 0.670 ps at tt and 0.573 ps at ss_cold, and jitter_ps 2.573 ps and 2.437 ps. The other oscillator-side shares rose by 5 to 8 % with the lower bandwidth after trim (ring white 1.828 ps and 1.726 ps, band_dac 0.555 ps and 0.568 ps).

`make isf-check CORNER=tt` checks the ring's ISF against a transient with a seeded white noise current into stage 1's outp (three seeds, 200 periods each, against noiseless runs on the same steps), and allows 2 dB between the timing walk's diffusion and the ISF's prediction. The check ran on the first delay cell at commit 35d239b (ISF check) and has not been run on the fourfold cell.

## Model bench

The model bench prints the model's rows on parameters that it measures itself at the same corner. It measures the force taps and leakage, the pump currents at every trim, the reset overlap, the filter, the force resistance and the divider delay at 4 GHz from one count, and the oscillator only at the points that the calibration visits. The calibration starts from band 0 and band 15 at all three taps and band 8 at the middle tap, fills the rest of the tuning table on the chain's law, runs every N's cold start in the model, and then measures in one batch every counted point and every tap of each chosen band that is not measured yet. It repeats until no N visits an unmeasured point, so band, trim and the gain at lock come from measured points only. The fill is described in Real-number model, section Model bench. The bench gives the model an instant bias start-up and band step, which moves no lock time because the sequencer waits longer than either.

| Figure | Row | Definition |
|---|---|---|
| loop_bw_mhz | loop_bandwidth | closed-loop -3 dB bandwidth of the reference-to-output phase transfer after trim, the N with the least margin to 3 and 8 MHz |
| phase_margin_deg | phase_margin | phase margin after trim, the least over the four N |
| lock_time_us | lock_time | reset release to lock in the model with the RTL, calibration included, the worst N |
| calibration_rounds, calibration_points | | rounds of the calibration and oscillator points measured |

The linear loop takes Icp as the mean of the measured UP and DN currents at the chosen trim, the fitted filter and the oscillator gain at the lock point on the chosen band's quadratic through its three taps. The lock time is the later of lock's rise and the last reference edge at which the phase error lies more than 20 ps from its final value, the mean of the last 10 errors. The bench writes its own `model_parameters.json`, whose `source.measured_points` lists the measured (band, tap) entries.

The figures below are `signoff sim signoff/txclk.toml model` at commit 9ceae86 (model). Every band and trim is the one that the blocks bench's calibration chose in the clean-clone CI run of commit 33453d1. The lock voltages agree with that run's within 0.01 mV and the gains within 0.0005 GHz/V, because this bench measures at the force's taps as found and the blocks bench at the taps rounded to 0.1 mV.

| Corner | loop_bw_mhz | phase_margin_deg | lock_time_us | Band/trim at N = 12, 14, 16, 18 | Rounds | Oscillator points | cpu_s (s) |
|---|---|---|---|---|---|---|---|
| tt | 6.5144 | 61.403 | 5.514 | 3/5 4/7 6/9 8/11 | 3 | 26 | 76.6 |
| ss_hot | 6.3978 | 59.573 | 5.514 | 3/6 5/9 8/12 10/15 | 3 | 26 | 79.2 |

No run of the model bench at ss_cold, ff_cold or ff_hot is recorded. The filter resistor fault's copy reruns it at every corner.

## Tracking bench

The tracking bench (`bench/tracking/tracking.py`, bench `tracking`) checks that the codes of one calibration hold lock from the corner's temperature to the other end of -40 to 125 °C while the drift tracker follows the ring. From a cold corner the model ramps to 125 °C, from a hot one to -40 °C, and at tt to both ends from 25 °C. The bench runs in four steps, all at the corner.

1. The calibration of the model bench at the corner's temperature, on the loop's parts and the oscillator points that it visits for every N, which gives each N's band, trim and lock voltage.
2. The tracker on transistors in `bench/tracking/tracker.sp`, with bias_gen, band_dac at N = 16's band, vtoi, replica_bias loaded by the ring's four tails at their balanced point, and vctrl_force for vmid. hold and the logic inputs come through 1 kOhm and vctrl through 100 Ohm. vdrift is forced through 1 kOhm, and isum is held at its own level through 10 mOhm, where a bench reads a current.
3. The far end's oscillator points, for each band that the calibration chose, and the pump's current at the chosen trims at the far temperature.
4. The model's ramp for every N, `run_model.track` over 1 ms from the corner's temperature to the far end.

The tracker runs are operating points and dc sweeps. The zero point is the operating point with hold high, at the corner's temperature and at each far temperature. With hold low, vdrift forced at the zero point and isum held at its level, a sweep of vctrl over 0.3 V either side of vmid gives gm1's output current into vdrift and vtoi's current, and sweeps of vdrift over the supply give the net correction into isum, with gm1 driven 0.3 V each way, and finely over 10 mV either side of the zero point. Each seed of 1 to 20 finds its own zero point and sweeps vctrl from vmid, up to 80 mV, towards the side where gm1's current crosses zero. A transient from hold high to hold low with vctrl 20 mV above vmid gives C_drift and the release.

| Figure | Definition |
|---|---|
| tracker_zero_v, tracker_vmid_ratio | vdrift with hold high, and vmid over vdd |
| tracker_gm1_us | the slope of gm1's output current against vctrl - vmid where it crosses zero |
| tracker_gain_ma_per_v | Gc, the slope of the net correction against vdrift at the zero point |
| tracker_g_ma_per_v | G, the slope of vtoi's current against vctrl at N = 16's lock point |
| tracker_range_low_ma, tracker_range_high_ma | the net correction at the two ends of vdrift's reach, where gm1's current driven by 0.3 V falls to half its value at the zero point; tracker_far_hot_ and tracker_far_cold_ give the same at the far ends |
| tracker_offset_mv | vctrl - vmid at zero gm1 current, the largest magnitude over the 20 seeds |
| tracker_zero_error_ua | the net current into isum with hold low and vdrift at the seed's own zero point, the largest magnitude over the 20 seeds |
| tracker_c_drift_pf | gm1's current at 20 mV over the slope of vdrift from 60 to 120 µs after the release |
| tracker_release_step_mv, tracker_release_tau_us | vdrift's move over the first 2 µs after the release, and the lag of its steady line behind the release |
| tracker_crossover_khz | f_t = gm1 Gc / (2π C_drift G) |
| drift_hold_c | the span from the corner's temperature to the first temperature at which vctrl leaves 0.29 to 0.64 of vdd or lock falls, 165 if neither happens, the sum of both ramps' spans at tt, the least over N |
| drift_phase_error_ps | the largest \|phase error\| from drift_hold's fall to the ramp's end, the largest over N and ramps |
| far_loop_bw_mhz, far_phase_margin_deg | the linear loop at the ramp's end, the N and ramp with the least margin to 3 to 8 MHz and to 50 ° |

The bench fails when a curve has the wrong sign or cannot be read: gm1 must fall through zero once and flatten at both ends to a tenth of its slope, the correction must fall at the zero point and take both signs over the reach, and the correction must not move by more than 1 µA with gm1's drive. A temperature sample ends a span at the sample before it, because each sample covers the reference edges since the one before.

The far points start with one point at the middle tap of each band with vdrift at the far zero point. The correction that puts the middle of the band's targets at the middle tap follows from the band's tuning slope at the corner and G, and the vdrift that gives it from the far correction curve. The band's three taps are then measured with vdrift forced there, and these are the model's `far` row for the band. If a target lies outside the three frequencies, the correction is planned once more from the three points, and the bench fails if a target is still outside. A correction beyond vdrift's reach is taken at the end of the reach and printed as such, because the tracker cannot go further and the model then shows vctrl leaving the window.

The model takes gm1's curve centred on its own zero crossing, with the worst seed's offset in the direction that moves vctrl towards the window's edge that the drift pushes it to. That is the direction of the band's lock point shift from the corner's temperature to the far end, because vctrl lags the equivalent voltage as the tracker follows. Both correction curves are held at their values at the ends of their own reach, G is the N's own at its lock point, and gm1 and the correction enter with the release's measured time constant. The far-end loop takes Icp as the mean of UP and DN at the held trim at the far temperature, the filter, the oscillator gain of the far row at the end-of-ramp equivalent voltage vctrl + I_corr / G, N and the tracker's crossover with Gc at the end-of-ramp vdrift.

The figures below are `signoff sim signoff/txclk.toml tracking` at commit a3e26e0 (model and schematic), which holds the tracker in txclk_vco and the trim table retargeted to a 3.7 MHz crossover. Every ramp kept vctrl inside the window and lock high, and every far row spanned its targets in the first round.

| Corner | Ramps | drift_hold_c | drift_phase_error_ps | far_loop_bw_mhz | far_phase_margin_deg | gm1 (µS) | C_drift (pF) | Gc (mA/V) | G (mA/V) | f_t (kHz) | Offset (mV) | Zero-point error (µA) | Range (mA) | cpu_s (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | to 125 and -40 °C | 165.0 | 6.875 (N = 12, cooled) | 7.0886 (N = 12, warmed) | 60.929 | 0.5406 | 101.78 | 8.041 | 2.256 | 3.013 | 24.15 | 15.83 | -0.662 to +2.948 | 275.0 |
| ff_cold | to 125 °C | 165.0 | 8.278 (N = 12) | 7.7988 (N = 12) | 61.815 | 0.5996 | 86.70 | 10.290 | 2.652 | 4.271 | 22.53 | 7.91 | -0.590 to +5.322 | 252.4 |
| ff_hot | to -40 °C | 165.0 | 9.632 (N = 12) | 3.8335 (N = 12) | 60.718 | 0.7912 | 118.38 | 9.598 | 2.667 | 3.829 | 27.16 | 64.67 | -1.073 to +2.169 | 203.1 |

At the far end the range is -0.909 to +1.470 mA at 125 °C and -0.503 to +3.709 mA at -40 °C from tt, -1.073 to +2.167 mA at 125 °C from ff_cold and -0.590 to +5.325 mA at -40 °C from ff_hot. The largest correction that a ramp ended on was -0.637 mA (ff_cold, N = 18) and +0.799 mA (ff_hot, N = 16). The worst offset and the worst zero-point error both come from seed 6 at every corner. The far-end bandwidth keeps 0.20 MHz to the upper limit at ff_cold, where warming raises the gain of band 1 at N = 12 from 3.72 to 4.96 GHz/V, and 0.83 MHz to the lower limit at ff_hot, where cooling lowers Icp at trim 1 to 9.28 µA.

| Part | tt | ff_cold | ff_hot |
|---|---|---|---|
| detector, pump, filter, force and divider | 36.7 s | 41.5 s | 33.0 s |
| calibration | 65.1 s | 73.5 s | 68.0 s |
| tracker | 29.6 s | 63.2 s | 27.7 s |
| far points and far pump | 67.5 s | 36.9 s | 38.5 s |
| model ramps | 76.0 s | 37.3 s | 35.9 s |

## Loop bench

The loop bench calibrates N = 16 in the model on oscillator points that it measures as the calibration visits them, with the model bench's calibration, then runs the specification's two runs in place of the whole loop on transistors.

The settling run has every block on transistors except the oscillator and dividers, which are behavioural and fitted to the oscillator points at the same corner. It starts from a 400 ps reference lead. It steps as finely as a 5 ps cap only in stretches around the reference and feedback edges and the detector's reset pulse, which the model's phase errors place, and at up to 100 ps between them. It fails when an edge falls less than 50 ps inside a stretch. The in-lock run puts every block on transistors for ten reference cycles, started in lock with a 50 ps lead.

Both runs hold the drift tracker with drift_hold low from the start and vdrift started at its zero point by .ic, the zero point and the chain's isum level and G coming from an operating point of the chain at the lock point (`bench/noise/chain_noise.sp`). In the settling run the tracker is on transistors with its isum on a source at that isum level, and the behavioural oscillator takes the source's current over G on top of vctrl, as the same current into isum moves the ring.

Both runs take the cells with each group of identical degenerated branches, stacks or parallel devices merged into one device (the pump's nine instances of every source position, bias_gen's nine pump diodes and ten instances of each core device, band_dac's unit copies and the drift tracker's self-cascodes). That is exact without mismatch, which both runs have, and it halves the settling run's CPU time. The bench fails when the merged pump's current at any trim code differs from the cell's by more than 0.1 %. When KLU finds no operating point or collapses its step, the bench runs that simulation again with ngspice's default solver.

| Figure | Row | Definition |
|---|---|---|
| locked | lock_typical, lock_all_corners | 1 when the settling run's phase error stays within 10 ps of its final value over the last 50 cycles and the in-lock run counts one feedback edge in every reference period and moves vc1 up for a leading reference |
| static_phase_error_ps | static_phase_error | magnitude of the settling run's final phase error, the mean of its last 10 cycles |
| model_error_pct | model_agreement | RMS of the model's phase errors less the settling run's over the RMS of the settling run's, over the first 100 cycles of the same step, each about its own final value |
| power_mw | power_analog | the in-lock run's supply power, with the clock buffer into 20 fF |

`make loop-step-check` repeats the settling run at a 5 ps cap over its first 110 cycles and fails when the two phase-error sequences differ by 1 ps or more in any cycle (settling_step_error_ps). The CI run leaves that run out for its CPU time. At tt it differed by at most 0.455 ps in the clean-clone CI run of commit 33453d1, which still ran it.

These figures are the loop bench's in the clean-clone CI run of commit 33453d1 (schematic). At ff_cold both runs of the in-lock part went to the default solver. The loop bench's calibration measures its own oscillator points, so at ff_hot it picks band 3 at N = 16 where the blocks bench picks band 4.

| Corner | Band, trim | Kvco at lock | Settling cycles | Settling steps | Count errors, vc1 change |
|---|---|---|---|---|---|
| tt | 6, 9 | 2.81 GHz/V | 175 | 49062 | 0, +0.365 mV |
| ss_hot | 8, 12 | 2.29 GHz/V | 181 | 50748 | 0, +0.307 mV |
| ss_cold | 7, 10 | 2.51 GHz/V | 180 | 50906 | 0, +0.389 mV |
| ff_cold | 4, 6 | 3.46 GHz/V | 153 | 43108 | 0, +0.421 mV |
| ff_hot | 3, 6 | 3.53 GHz/V | 177 | 49631 | 0, +0.318 mV |

`make loop-full` runs the whole loop on transistors for 250 reference cycles, and `make loop-bringup` the behavioural loop with each swap to transistors (Loop bring-up). Neither is part of the CI run.

### Supply split in lock

The in-lock run also splits power_mw into its block groups. The levels below `txclk_pll` have one supply port for each group, and `txclk_pll` ties all of them to its vdd pin, so the macro's pins and netlist stay as they are. The in-lock deck places the two instances and three wires of `txclk_pll` at its top level and feeds each group's port from vdd through a zero-volt source of its own. A netlist test fails when the deck connects otherwise than `txclk_pll` does, or when a group's port feeds other blocks than the bench's group table lists. ngspice's `.probe` cannot take the place of these sources, because it inserts its zero-volt sources only at instances on the deck's top level and ignores the blocks inside `txclk_pll`.

Each group's power is averaged over the same eight reference periods as power_mw, and the bench fails when the groups' sum lies more than 0.5 % from power_mw. All blocks with a supply pin are in a group, so nothing is left over except the 10 GΩ shunt on vdd (about 0.05 nW). The table gives the loop bench at tt at commit 9cb10cc (schematic), where the groups' sum came within 1e-8 of power_mw, and at commit 87ba766, with the drift tracker in the netlist and the 3.7 MHz trim table.

| Group | Blocks | Supply port | Figure | Power at tt, 9cb10cc | Power at tt, 87ba766 |
|---|---|---|---|---|---|
| ring | ring | vdd_ring | power_ring_mw | 3.5490 mW | 3.5477 mW |
| replica | replica_bias | vdd_replica | power_replica_mw | 0.9789 mW | 0.9786 mW |
| bias | bias_gen, band_dac, vtoi, vctrl_force | vdd_bias | power_bias_mw | 2.9396 mW | 2.9383 mW |
| buffers | clock and divider buffers | vdd_buffers | power_buffers_mw | 0.0780 mW | 0.0780 mW |
| dividers | div2_tspc, prog_div | vdd_dividers | power_dividers_mw | 0.0090 mW | 0.0089 mW |
| pfd | pfd | vdd_pfd | power_pfd_mw | 0.0018 mW | 0.0018 mW |
| pump | pump | vdd_pump | power_pump_mw | 0.0482 mW | 0.0440 mW |
| tracker | drift_tracker | vdd_tracker | power_tracker_mw | | 0.6320 mW |
| all | | vdd | power_mw | 7.604 mW | 8.229 mW |

The pump's share falls with the trim, 7 at N = 16 against 9 before.

## Logic bench

The logic bench builds the real-number model around the RTL with Verilator in its own run folder and closes the logic's loops around it. Its cases and checks are listed in Real-number model, section Logic bench. They cover every N at each corner's parameter set in `tests/cases/corners/`, rings too slow and too fast for the rate, a ring pinned 0.3 % slow, a stopped reference, 1 ms of clean lock and drift_hold through calibration, lock and a new start. failures is the number of failed checks, and reset_unknowns the number of unknown output bits after rst_n has been asserted and released in Icarus, with fb_clk running and with it stopped. A compile error, a crash or a missing output fails the reset test. The bench has no process corner and runs once.

The corner sets for ss_hot, ss_cold, ff_cold and ff_hot are still blocks runs on the first bias chain, and only the tt set is from the rebuilt chain (item logic-corner-cases of the pending list).

## Flow bench

The flow bench takes `txclk_ctrl` through the kit's stock OpenROAD flow onto the ASAP7 low-threshold cells from an empty work folder, routes it, and times the final database at the slow (SS) and fast (FF) Liberty corners with a 5 % derate, each in a new openroad session. setup_slack_ns and hold_slack_ns are the worse of the two corners, route_violations is the detailed router's final count, and power_mw is read at the typical Liberty with fb_clk at 250 MHz and a switching activity of 0.1 at every input. Its settings, constraints and results are in Logic layout. In the clean-clone CI run of commit 33453d1 the routed layout held 1808 cells in 232 µm² and took 413 s of CPU time.

## Wire loads

No analog block is drawn on ASAP7, so `make wireload` stands in for the layout step. It runs the blocks, model, pump and loop benches at every corner at wire_scale 1 and again with every wire load inside and between blocks doubled, and writes the table Wire load (`doc/wireload.md`) with each row's margin at both scales and its move in percent of the limit. The committed table is `make wireload` at commit 6b156f5 on the first bias chain, before the model bench existed, and it has not been run on the rebuilt chain. On that chain every row that held at wire_scale 1 held at wire_scale 2, and offset_mismatch moved furthest towards its limit (by 11.2 % of it at ss_hot).

## CPU time

nestring-txclk architecture, section Budgets, gives the pump bench 4, the blocks bench 6, the loop bench 9 and the noise budget 3 CPU-minutes a corner, the logic bench 2 and the flow 10, and the whole CI run less than 180 CPU-minutes, which lands within 120 minutes on a 2-core machine. The blocks bench holds the noise budget's parts.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| pump | 96 s | 87 s | 93 s | 98 s | 95 s | clean-clone CI run of commit 33453d1 |
| blocks | 444.8 s |  |  |  |  | blocks bench at commit 9ceae86 |
| blocks, with the model's rows and the temperature conditions | 641 s | 483 s | 513 s | 490 s | 453 s | clean-clone CI run of commit 33453d1 |
| model | 76.6 s | 79.2 s |  |  |  | model bench at commit 9ceae86 |
| tracking | 275.0 s |  |  | 252.4 s | 203.1 s | tracking bench at commit a3e26e0 |
| loop | 446 s | 307 s | 304 s | 254 s | 244 s | clean-clone CI run of commit 33453d1 |

The loop figures are the sums of the runs in the bench's log, and at tt they include the 160 s of the 5 ps capped comparison, which only `make loop-step-check` runs now. The logic bench took 47 s in the same CI run. The whole run of 33453d1 cost 145.2 CPU-minutes in 2435 s of wall time, when the filter resistor fault still reran the whole blocks bench at every corner (2731 s of CPU). The same benches have cost 20 to 50 % more CPU time in one CI run than in another with the same steps, so the machine's load can move a total by 30 CPU-minutes or more.

## Code layout

`bench` is a Python package with a subpackage for each folder below, and `model` is the package of the model's Python modules. Every import names its package (for example `from bench.common import measure`), and each bench folder also holds the decks of its own modules. You run every Python script of the project with `python -m` from the root, for example `build/venv/bin/python -m model.make_cases`.

| Folder | What it holds |
|---|---|
| `bench/common` | ngspice runs and the corner, netlist text, waveform measurements, stimulus lines, the band search, the merging of parallel devices |
| `bench/blocks` | the blocks bench, which runs the parts below at the model's lock points |
| `bench/oscillator` | oscillator points, the bias start-up run, the ring's loop gain at its balanced point, the control window, the ring's isum sweep, the hand-run bias chain deck |
| `bench/divider` | the divider counts, delay and first edge after the release |
| `bench/pump` | the pump bench: force taps, leakage, pump currents, dead-zone sweep, offsets, the filter fit |
| `bench/model` | the model bench, the calibration on measured oscillator points that it and the loop bench share, the detector parts that the model needs, the model's rows for every N, the reference spur |
| `bench/tracking` | the tracking bench: the drift tracker on its bias chain, the far end's oscillator points and the model's temperature ramps |
| `bench/duty` | the clock buffer's duty cycle over the mismatch seeds |
| `bench/noise` | the jitter estimate's ring, chain and loop parts, and `make isf-check` |
| `bench/loop` | the loop bench: the settling and in-lock runs and the full loop |
| `bench/logic` | the logic bench around the model and the reset check in Icarus |
| `bench/flow` | the flow bench's corner timing script and report reader |
| `bench/docs` | the datasheet, run record, results and wireload tables, and the plots |
