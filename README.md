# nestring-txclk

nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz, for line rates of 6 to 9 Gb/s. It is a pre-layout design on the ASAP7 predictive FinFET models, low-threshold devices only, for 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica stage of the delay cell gives the load bias vbp from its own low output level, so the swing is set by the tail current and not by the supply. An amplifier in the replica bias holds the reference device's drain one follower Vgs below vdd and drives vtail directly, so the reference sees the same supply-following Vds as the ring's tails and their current does not follow vdd. Serializer ripple on vdd therefore moves the frequency by at most 0.22 %/% without a regulator (ss_cold, band 15), inside the specification's 0.25 %/% at every corner (blocks bench, schematic, clean-clone CI run of commit 33453d1).

Coarse frequency comes from 16 bands and fine frequency from the control voltage, with isum = I_u x (2 + band) + G x vctrl. band_dac makes the static unit I_u from vbn forced across a resistor, and its unit gates reach the reference through a low-pass of 200 kOhm and 100 pF (about 8 kHz), so the noise of the bias and of the reference is filtered far below the loop bandwidth. The filter is bypassed while cal_en is high, during the bias start and the calibration. vtoi adds G x vctrl, G from a resistor, so vctrl moves only about 30 % of the tail current at lock (N = 16, tt) and the oscillator gain at lock is 2.7 to 3.1 GHz/V at tt (N = 18 to 12) and 2.2 to 4.0 GHz/V over the corners. Each band spans about three band steps. The loop is a third-order charge-pump PLL with a tri-state detector, a current-steering pump of 1.5 µA × (trim + 4) that follows vdd/R, and a series R-C filter (8.2 kOhm, 23.1 pF) with a 1.54 pF shunt, trimmed to about 6 MHz of bandwidth (5.8 to 6.7 MHz over the corners and N). The detector's reset path holds a delay stage of two inverters between its NAND and the reset driver, so that both pump branches are fully on at balance before the reset ends the overlap.

The control logic starts the bias, finds the band by a binary search over 64-cycle windows, sets the pump trim from two 256-cycle counts at the ends of the control window, then releases the loop and watches for lock and loss of lock. It is synthesisable SystemVerilog in `rtl/`, described with its ports and sequence in `rtl/README.md`.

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

Each leaf block is one hand-written subcircuit in `spice/`, with the reason for each size beside the device. `spice/ring.sp` and `spice/txclk_pll.sp` are the levels above: `txclk_core` holds the bias, detector, pump, filter and force, `txclk_vco` the bias chain, ring and both buffers, and `txclk_oscillator` the VCO with its dividers. The divider buffer is the clock buffer with its output stages scaled to a sixteenth for its small load.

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

You start a calibration by writing CTRL with start set and the n_sel you want. lock is set after six windows of exactly 64 in a row, and fail is set when the ring cannot reach the rate at band 0 or band 15. drift_on is set while the drift tracker runs, from the reference edge after the first lock of a calibration until the next start, and a loss of lock does not clear it.

## Results

Every figure below is from ngspice 45 on the schematic netlists with mismatch off, except offset_mismatch and duty_cycle (20 mismatch seeds each), the rows marked model, which come from the real-number model around the RTL with parameters measured on the transistors in the same bench at the same corner, and jitter, an estimate from simulated sensitivities and device noise through the linear loop. No analog layout exists yet, and the control logic's layout is described under Logic layout below. Each figure names its run as bench, corner and commit. What is not met or not built is listed in `signoff/pending`.

### Blocks bench

The blocks bench measures the detector, pump and filter, the oscillator at the three taps of every band and again at 1.01 of vdd, the bias start-up and a band step, and the dividers, then runs the model's calibration for every N on that whole table and logs each N's lock point (band, trim, lock voltage and gain). It then reads the reference spur at each N's lock point, and last the duty cycle over 20 mismatch seeds and the jitter estimate at N = 16 (both described below). The detector, pump and filter run on transistors with the force off and vtoi's gate on vctrl, from the lock voltage and trim that the model's calibration chose for that N, with the feedback trailing the reference by the pump's balance phase. The ripple on vctrl is read over two reference periods after two, with its drift from any residual net charge taken off, and each harmonic A_k at k times the reference gives a sideband of 20 log10(Kvco A_k / (2 k f_ref)) with the oscillator gain at that lock point. The figures below are the blocks bench's in the clean-clone CI run of commit 33453d1 (`.ci/run`, recorded in `doc/results/`).

| Corner | fmin (GHz) | fmax (GHz) | Margin below 3.0 GHz | Margin above 4.5 GHz | Least band overlap | Worst pushing (%/%) | Bias start-up | Band step 7 to 8 | Divider errors | loop_bw_mhz | phase_margin_deg | lock_time_us | Band/trim at N = 12, 14, 16, 18 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.726 | 6.501 | 42.5 % | 44.5 % | 58.6 % | 0.130 | 93.6 ns | 0.43 ns | 0 | 6.51 | 61.4 | 5.51 | 3/5 4/7 6/9 8/11 |
| ss_hot | 1.719 | 5.687 | 42.7 % | 26.4 % | 57.9 % | 0.170 | 128.1 ns | 0.79 ns | 0 | 6.40 | 59.6 | 5.51 | 3/6 5/9 8/12 10/15 |
| ss_cold | 1.491 | 6.081 | 50.3 % | 35.1 % | 53.8 % | 0.223 | 95.7 ns | 0.35 ns | 0 | 6.34 | 61.6 | 5.51 | 4/6 6/9 7/10 9/14 |
| ff_cold | 1.953 | 7.737 | 34.9 % | 71.9 % | 59.9 % | 0.099 | 67.2 ns | 0.16 ns | 0 | 6.57 | 61.7 | 5.51 | 1/3 3/4 4/6 6/8 |
| ff_hot | 2.316 | 7.438 | 22.8 % | 65.3 % | 63.3 % | 0.093 | 88.9 ns | 0.29 ns | 0 | 6.75 | 61.3 | 5.81 | 0/2 2/4 4/6 5/8 |

The frequencies, overlap, pushing, start-up, band step and divider errors are schematic. In that run the blocks bench still printed the model's rows, which the model bench prints now (Model bench below). loop_bw_mhz and phase_margin_deg are the model's, each the value with the least margin to its limits over the four N (every N is in the bench log), and lock_time_us is the model's worst N from a cold start, calibration included. Pushing is the worst magnitude over all 48 points of the band plan, with vctrl held at its absolute value. It is worst at band 15 at every corner, at the middle tap at tt and ff_cold, the low tap at ss_hot and ff_hot and the high tap at ss_cold. The trim lands on codes 2 to 15. At ss_hot and N = 18 the gain count Δ is 28, where the trim law would take code 16, so the table's clamp gives the top code 15 and that point has no code left above it. Its bandwidth after trim is still 6.17 MHz. Every other corner and N lands on codes 2 to 14. The start-up is inside the sequencer's 256 ns bias wait with at least 127 ns to spare, and every band step far inside its 32 ns settling wait, because the filter is bypassed while cal_en is high.

The bias start-up run takes no operating point. It starts with every node at 0 V, ramps the supply from 0 V to vdd over 10 ns with the band bits and the control voltage on it, and raises pll_en at 12 ns. cal_en is held high, as the sequencer holds it from the bias wait to the end of the gain trim. One nanosecond later 0.1 fC is put into clkp, under 1 mV on the fourfold cell's output node, because a noiseless symmetric ring can rest at its balanced point. The start-up time is counted from pll_en's rise. The bench also opens the ring between its fourth and first stages, holds every node at the closed ring's balanced point and reads the gain round the loop where its phase first reaches 360 degrees. ring_startup_gain is the least of band 0 and band 15 at the outer taps and band 7 at the middle tap, and the bench fails under 1.5. Every column below is from the clean-clone CI run of commit 33453d1 (blocks bench, schematic).

| Corner | Bias start-up | Band step 7 to 8 | ring_startup_gain | Weakest bias point | CPU time of the start-up run |
|---|---|---|---|---|---|
| tt | 93.63 ns | 0.43 ns | 705 | band 15, high tap | 102.3 s |
| ss_hot | 128.12 ns | 0.79 ns | 82.0 | band 0, low tap | 120.7 s |
| ss_cold | 95.72 ns | 0.35 ns | 5186 | band 15, high tap | 96.4 s |
| ff_cold | 67.18 ns | 0.16 ns | 3320 | band 15, high tap | 74.4 s |
| ff_hot | 88.94 ns | 0.29 ns | 69.7 | band 0, low tap | 80.6 s |

The start-up run takes the merged cells, with pll_en's source rising over 100 ps, and its CPU time is printed as startup_cpu_s.

### Model bench

The model bench prints the model's rows. It measures the force taps and leakage, the pump currents at every trim, the reset overlap, the filter, the force resistance and the divider delay at 4 GHz, and the oscillator only at the points that the calibration visits. Starting from band 0 and band 15 at all three taps and band 8 at the middle tap, it fills the rest of the tuning table on the chain's law, runs every N's cold start in the model, and measures in one batch every counted point and every tap of each chosen band that it does not have yet, until no N visits an unmeasured point. The model's guide (`model/README.md`) describes the fill. loop_bw_mhz and phase_margin_deg are the values with the least margin over the four N, and lock_time_us is the worst N from a cold start, calibration included. The figures below are `signoff sim signoff/txclk.toml model` at commit 9ceae86.

| Corner | loop_bw_mhz | phase_margin_deg | lock_time_us | Band/trim at N = 12, 14, 16, 18 | Rounds | Oscillator points | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 6.5144 | 61.403 | 5.514 | 3/5 4/7 6/9 8/11 | 3 | 26 | 76.6 s |
| ss_hot | 6.3978 | 59.573 | 5.514 | 3/6 5/9 8/12 10/15 | 3 | 26 | 79.2 s |

Every band and trim is the blocks bench's at the same corner in the run of 33453d1 (the table above). Against that run's recorded parameters the lock voltages agree within 0.01 mV and the gains within 0.0005 GHz/V, because this bench measures at the force's taps as found and the blocks bench at the taps rounded to 0.1 mV, and loop_bw_mhz is 0.0001 MHz (tt) and 0.0003 MHz (ss_hot) lower and phase_margin_deg 0.001 deg higher at ss_hot. The bench gives the model an instant bias start-up and band step, which moves no lock time, as the model's guide explains.

### Control window after calibration

After the model's calibration the blocks bench runs the oscillator again at each N's chosen band. It takes the supply to 0.665 V and 0.735 V at the corner's temperature. A supply end that is the corner's own supply is the calibration's own condition, and its lock voltage is the model's. Each other lock voltage comes from two points. The first is at the calibration's lock voltage, and the second a quarter beyond the voltage that the first predicts along the band's tuning at the corner. The band's curvature from its three taps is taken as known, and the line through the two points with that curvature gives the lock voltage. The target must lie between the two points' frequencies, and a condition whose points do not bracket it takes more points, four at most, before the bench fails. window_margin_pct is the smaller distance from the lock voltage to either end of the control window (0.29 to 0.64 of the run's vdd), in percent of the window's width, at the worst N and condition. The log gives every N and condition.

The figures below are the blocks bench's in the clean-clone CI run of commit 33453d1, which still ran the temperature 25 °C either side of the corner's and, at tt, a drift part with the codes of a calibration at -40 °C (drift_hold_c). The bench runs neither now, because the tracking bench with the drift tracker is to cover temperature (row drift_hold). window_margin_pct has no row in the specification. It comes from schematic oscillator points at the codes and lock voltages of the model's calibration at the same corner.

| Corner | window_margin_pct | Worst N and condition | Oscillator points | CPU time of the part |
|---|---|---|---|---|
| tt | 20.29 % | N = 14, 0.700 V, 0 °C | 33 | 85.2 s |
| ss_hot | 13.62 % | N = 14, 0.665 V, 100 °C | 17 | 41.3 s |
| ss_cold | 14.65 % | N = 14, 0.735 V, -40 °C | 17 | 54.1 s |
| ff_cold | 16.39 % | N = 12, 0.665 V, -40 °C | 17 | 46.3 s |
| ff_hot | 17.94 % | N = 12, 0.735 V, 100 °C | 17 | 40.0 s |

Each count includes the one point that the oscillator checks on the cells as drawn. At tt the part has twice the conditions, and with the drift part it costs 182.1 s (window_cpu_s). The whole blocks bench took 452.7 s (ff_hot) to 641.4 s (tt) of CPU time (cpu_s). The margin after calibration, before any drift, is 30.3 to 50.0 % at every corner and N. A step of 25 °C moves the lock voltage by 28 to 52 mV (32 to 41 mV at tt), the ring running faster when it is warmer, and a supply end moves it by 2 to 23 mV. The window itself moves with vdd, and at ss_cold and ff_cold the other supply end lies about 10 % from the corner's own, so that end is the worst condition there. At tt, ss_hot and ff_hot the temperature step was the worst condition. With the supply ends alone the bench at tt gives window_margin_pct 25.35 % (N = 14, 0.665 V) from 17 points and 33.8 s of CPU time, and the whole bench takes 444.8 s (commit 9ceae86). Each supply end's margin is the one that the blocks bench at tt of commit 71f950f gave with the temperature conditions still in.

The logic does not watch vctrl. With auto_recal set, a loss of lock or a lost reference while locked starts a new calibration, which leaves the loop out of lock for about one lock time (lock_time_us), and nothing happens while lock holds. In the run of 33453d1 the codes found at -40 °C kept the target inside the verified window only up to 40.5 °C at tt (drift_hold_c 80.5, N = 18), and beyond it the loop is not verified whether or not it holds lock. This is case SR2 of the design review, which stays open in `signoff/pending`.

### Detector and pump bench

The pump bench reads the reset overlap, the pulse widths and the time on of each pump branch from the cycle of its dead-zone sweep that lies nearest balance, at the middle tap and trim 0. A pulse width is the time that the branch's switch input (upb for UP, dn for DN) spends past half swing. A branch is fully on when its switch current stays within 10 % of the current that its idle switch carries at rest for at least 10 ps, and up_on_ps and dn_on_ps give that time. Each branch overshoots to about twice its rest current as it switches on, so a pulse that only reaches the rest current is not yet on. Without the delay stage the detector held both branches on at every corner, but with only 0.5 ps to spare at ss_cold with doubled wire loads (UP on for 10.5 ps, pump bench at commit 622df4b with its waves read again in the 10 % band). The stage is therefore sized for close to the least delay that two inverters give, 10 to 15 ps at ss_cold, and larger inverters took off less than 1 ps more in sizing runs of the dead-zone sweep alone.

The wire_scale 1 rows below are the pump bench's in the clean-clone CI run of commit 33453d1. The wire_scale 2 rows are `signoff sim signoff/txclk.toml pump --at wire_scale=2` at the five corners at commit 4220b93, on the first bias chain with the 3.33 kOhm filter, and they were not run again on the rebuilt chain. The detector, pump, bias_gen and force cells are the same in both runs, and the filter and vtoi are not. Every figure is schematic, and static_offset_ps is the worst of 20 mismatch seeds.

| Corner | Wire scale | reset_overlap_ps | up_pulse_ps | dn_pulse_ps | up_on_ps | dn_on_ps | charge_gain_over_icp | dead_zone_ps | static_offset_ps | leakage_na |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 63.3 | 66.30 | 65.89 | 27.9 | 28.9 | 1.054 | 0.311 | 21.64 | 0.6600 |
| tt | 2 | 79.05 | 82.30 | 81.60 | 32.1 | 35.4 | 1.030 | 0.218 | 24.75 | 0.7025 |
| ss_hot | 1 | 90.6 | 93.98 | 95.39 | 48.1 | 45.3 | 1.013 | 0.246 | 29.76 | 0.5535 |
| ss_hot | 2 | 118.45 | 122.60 | 122.67 | 55.0 | 46.9 | 1.067 | 0.174 | 34.13 | 0.6203 |
| ss_cold | 1 | 66.15 | 68.72 | 68.99 | 26.1 | 29.7 | 1.027 | 0.257 | 29.38 | 0.5992 |
| ss_cold | 2 | 83.35 | 85.68 | 85.52 | 25.0 | 28.9 | 1.007 | 0.212 | 32.80 | 0.6206 |
| ff_cold | 1 | 46.5 | 49.56 | 47.79 | 20.4 | 22.0 | 1.092 | 0.223 | 24.64 | 0.7903 |
| ff_cold | 2 | 55.15 | 58.09 | 56.94 | 20.3 | 22.3 | 1.061 | 0.203 | 27.06 | 0.8148 |
| ff_hot | 1 | 61.8 | 65.80 | 65.50 | 32.8 | 31.0 | 1.080 | 0.260 | 18.49 | 0.7798 |
| ff_hot | 2 | 76.15 | 80.39 | 80.14 | 43.0 | 42.5 | 1.019 | 0.270 | 21.73 | 0.8344 |

At commit 4220b93 the stage lengthened the overlap by 7 to 23 ps and brought the charge gain near balance from 1.09 to 1.17 times Icp down to 0.98 to 1.07, and the offset over seeds moved by -2.1 to +1.0 ps, because it comes from the detector's input paths more than from the overlap. In this run the overlap and pulse widths at wire_scale 1 are within 0.1 ps of that commit's at every corner, the charge gain near balance is 1.01 to 1.09 times Icp, and up_on_ps at ff_hot is 32.8 ps against 40.4 ps.

The divider part clocks the divider buffer, div2_tspc and prog_div at 1.1 times the corner's fmax from a ring stage at the ring's fastest bias. It steps through eight reset windows in one transient, each N twice, and holds div_rst for one locked reference cycle (N clocks) in each. The eight releases lie a quarter clock period apart and cover a whole period of half, so each N is released once in either half of it. Each window counts two output periods between the clock edges that caused them (divider_errors), and the delay of its first edge is read against the mean delay of the later ones. The latest first edge over the eight windows is printed as divider_first_edge_ps, and the bench fails above 3 ps.

prog_div retimes div_rst to half with a TSPC flop, so its count starts a fixed rising edge of half after the release and its input stage always gets a full low half period to charge. The output stays gated by div_rst itself. Without the flop a release late in that half period left the input stage part charged, and the first edge came 12 ps late at ss_cold and 34 ps late at ff_cold at N = 14 with doubled wire loads. The flop makes the first edge come one half period of half later than before. In the clean-clone CI run of commit 33453d1 divider_first_edge_ps was 0.01 to 0.22 ps at wire_scale 1 (0.09 ps at tt), with no wrong period at any corner.

### Loop bench

The loop bench calibrates N = 16 in the model on oscillator points that it measures as the calibration visits them, then runs the specification's two runs. The settling run has every block on transistors except the oscillator and dividers, which are behavioural and fitted to the oscillator points at the same corner, and it starts from a 400 ps reference lead. It steps as finely as a 5 ps cap only in stretches around the reference and feedback edges and the detector's reset pulse, which the model's phase errors place, and at up to 100 ps between them. It fails when an edge falls less than 50 ps inside a stretch. `make loop-step-check` repeats the settling run at a 5 ps cap over the first 110 cycles and fails when the two phase-error sequences differ by 1 ps or more in any cycle (settling_step_error_ps). The CI run leaves that run out for its CPU time. The in-lock run puts every block on transistors for ten reference cycles, started in lock with a 50 ps lead. Both runs take the cells with each group of identical degenerated branches or parallel devices merged into one device (the pump's nine instances of every source position, bias_gen's nine pump diodes and band_dac's unit copies, which the runs at 94e778e and aaae160 did not merge yet). That is exact without mismatch, which both runs have, and it halves the settling run's CPU time. The bench checks that the merged pump gives the cell's currents at every trim code, within 4.2e-4 at tt.

| Corner | Band, trim | Kvco at lock | Settling cycles | Settling steps | Locked | static_phase_error_ps | model_error_pct | Count errors, vc1 change | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 9 | 2.81 GHz/V | 175 | 49062 | yes | 10.12 | 6.92 | 0, +0.365 mV | 7.688 |
| ss_hot | 8, 12 | 2.29 GHz/V | 181 | 50748 | yes | 9.30 | 5.76 | 0, +0.307 mV | 6.810 |
| ss_cold | 7, 10 | 2.51 GHz/V | 180 | 50906 | yes | 10.73 | 6.68 | 0, +0.389 mV | 7.066 |
| ff_cold | 4, 6 | 3.46 GHz/V | 153 | 43108 | yes | 8.42 | 7.04 | 0, +0.421 mV | 8.366 |
| ff_hot | 3, 6 | 3.53 GHz/V | 177 | 49631 | yes | 9.02 | 6.58 | 0, +0.318 mV | 7.826 |

The table is the loop bench's in the clean-clone CI run of commit 33453d1. At tt the settling run and the 5 ps capped run over its first 110 cycles differed by at most 0.455 ps (settling_step_error_ps). At ff_cold both runs of the in-lock part found no operating point or collapsed their step with KLU, and the bench ran each again with ngspice's default solver, as it does at every corner when that happens. The loop bench's calibration measures its own oscillator points, so at ff_hot it picks band 3 at N = 16 where the blocks bench picks band 4.

Lock means that the phase error stays within 10 ps of its final value over the last 50 cycles of the settling run, and that the in-lock run counts one feedback edge in every reference period and moves vc1 up for a leading reference. Static phase error is from the settling run and power from the in-lock run, with the clock buffer into 20 fF.

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter_ps is an estimate from simulated sensitivities and device noise. The blocks bench takes it at N = 16 (4 GHz), at the band, trim and lock voltage that the model's calibration chose at that corner. Every source below is a density that the linear loop after trim shapes to the output, and the sum is integrated from 10 kHz to 100 MHz. No transient's own jitter enters the figure.

| Source | How the bench measures it | Path to the output |
|---|---|---|
| Ring, white and flicker | The ISF of stage 1's outp and tail node from 23 charge kicks in one transient on transistors (14 phases at outp, 5 at the tail, 4 repeated at twice the charge, which must stay within 5 % of linear). `.noise` of one delay_cell at 16 bias points of the cycle with every node held, the pin currents weighted by the ISF and each device's flicker taken with its sign, times four stages. | free-running oscillator, through 1/(1 + G) |
| bias_gen, vtoi, band_dac | `.noise` of the chain into a held isum, split by block from the per-device shares, through the ring's gain in isum | free-running oscillator |
| replica_bias | `.noise` of its own devices, weighted by the ring's gains in vtail and in vbp, which oscillator points with small currents injected into both nodes measure | free-running oscillator |
| Loop filter and force | `.noise` at vctrl with the pump open and the force off | through 2 pi Kvco / s |
| Pump | `.noise` with UP and DN on and with both off, weighted by the reset overlap's share of the reference period | through Icp |
| Divider and detector | per-edge jitter of each switching node on the feedback path and in the detector, from its devices' `.noise` at the crossing over its slew | detector input |
| Clock buffer | the same for the buffer into 20 fF | added at the output |
| Reference | assumed flat at -150 dBc/Hz at 250 MHz, because the specification gives none | detector input |

`make isf-check CORNER=tt` checks the ring's ISF against a transient with a seeded white noise current into stage 1's outp (three seeds, 200 periods each, against noiseless runs on the same steps). The timing walk's diffusion came out 0.83 dB above the ISF's prediction, inside the 2 dB that the check allows (`doc/isf_check.md`, tt, commit 35d239b). That check ran on the first delay cell and has not been run again on the fourfold cell.

The estimate meets the specification's 4 ps at every corner, and the 3 ps stretch aim as well, at 2.24 to 2.77 ps with the worst at ff_hot. The ring's own white noise leads at every corner, ahead of replica_bias, vtoi and the loop filter and force. bias_gen's share is 0.01 to 0.02 ps, because band_dac's low-pass takes its noise off the static current. The table gives each source's own jitter through the loop at every corner, from the clean-clone CI run of commit 33453d1 (blocks bench, N = 16, estimate, recorded in `doc/results/noise_budget_*.json`), and the shares add in power to the total.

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
| total | 2.33 ps | 2.54 ps | 2.24 ps | 2.31 ps | 2.77 ps |

Six attempts at the jitter row are recorded in `doc/attempts/jitter-1.md` to `jitter-6.md`. On the first bias chain the same bench gave 16.4 to 18.6 ps (clean-clone CI run of commit bbd2043), most of it from the chain's shared devices, which moved every tail at once. Attempts 1 to 5 did not reach the design. Widening the chain eightfold cut its share at tt from 12.5 ps to 4.4 to 5.7 ps (the chain without replica_bias), but its disabled operating point failed at three corners in the blocks bench's start-up run. A 250 Ohm or 125 Ohm tail resistor in replica_bias would have taken its share from 12.8 ps to 6.9 ps or less, but either the start-up run's operating point failed or the ring did not start from the balanced bias within 210 ns. An eightfold delay cell took the ring's own share to 1.4 ps for 6.1 mW more at tt, which was worth little while the chain led. Attempt 6 rebuilt the bias chain for noise, as Oscillator plan changes describes in its section Bias chain for noise, and it is the design.

### Duty cycle

duty_pct is the clock buffer's duty cycle into 20 fF over 20 mismatch seeds at vth_sigma, the seed with the least margin to 48 and 52 %. Each seed runs the buffer alone, driven by one period of the ring's own clkp and clkn at the N = 16 lock point (from a nominal oscillator run, written as its first 15 harmonics) through the ring node's output resistance, which the same run measures. The ring's own mismatch is left out, because the buffer on the whole ring needs about 27 periods to settle, about 14 s of CPU a seed. A 40-period run of the whole oscillator at tt without mismatch put the buffer at 49.79 %, against 49.87 % for the same buffer in this bench (commit 260073f, on the first delay cell). In the clean-clone CI run of commit 33453d1 the buffer at tt gave 49.89 % without mismatch and 48.65 % at its worst seed, on the fourfold ring.

### Wire loads

No analog block is drawn on ASAP7, so `make wireload` stands in for the layout step. It runs the blocks, model, pump and loop benches at every corner at wire_scale 1 and again with every wire load doubled, and `bench/docs/wireload_table.py` writes `doc/wireload.md`, whose table is copied below. The table is `make wireload` at commit 6b156f5 on the first bias chain, whose benches and cells are those of the clean-clone CI run of bbd2043, and it has not been run again on the rebuilt chain. Its figures are therefore those of the first chain, with jitter at 16 to 19 ps, and they show how doubled wire loads moved that design, not the one described above. The figures are schematic, model or estimate as each row's source says. Margin is the distance to the nearest limit, and the move is the figure at 2 less the figure at 1 in percent of that limit.

Every row that holds at wire_scale 1 holds at wire_scale 2. divider_counts is 0 at every corner at both scales, and the first feedback edge after the release comes at most 0.42 ps late (divider_first_edge_ps at ss_hot, wire_scale 2). The oscillator's range rows move by 1 to 5 % of their limits, band_overlap and supply_pushing by 1 % or less. offset_mismatch moves most towards its limit, by 11.2 % at ss_hot (34.13 ps at wire_scale 2, 5.9 ps inside 40 ps), because the longer reset overlap of the doubled wire loads meets the seeds' mismatch there. The largest move in percent of a limit is jitter_stretch at tt (-0.9 ps against the 3 ps stretch aim), where the calibration at wire_scale 2 picks trim 5 instead of 4.

| Row | Source | Limit | Corner | At 1 | Margin at 1 | At 2 | Margin at 2 | Move | Note |
|---|---|---|---|---|---|---|---|---|---|
| tuning_low | schematic, oscillator bench | at most 3 GHz | tt | 1.519 GHz | 1.481 GHz (49.4 %) | 1.478 GHz | 1.522 GHz (50.7 %) | -0.0415 GHz (-1.4 %) |  |
|  |  |  | ss_hot | 1.677 GHz | 1.323 GHz (44.1 %) | 1.629 GHz | 1.371 GHz (45.7 %) | -0.0482 GHz (-1.6 %) |  |
|  |  |  | ss_cold | 1.171 GHz | 1.829 GHz (60.9 %) | 1.14 GHz | 1.86 GHz (62.0 %) | -0.0312 GHz (-1.0 %) |  |
|  |  |  | ff_cold | 1.605 GHz | 1.395 GHz (46.5 %) | 1.565 GHz | 1.435 GHz (47.8 %) | -0.0397 GHz (-1.3 %) |  |
|  |  |  | ff_hot | 2.354 GHz | 0.6456 GHz (21.5 %) | 2.291 GHz | 0.7089 GHz (23.6 %) | -0.0633 GHz (-2.1 %) |  |
| tuning_high | schematic, oscillator bench | at least 4.5 GHz | tt | 6.572 GHz | 2.072 GHz (46.1 %) | 6.402 GHz | 1.902 GHz (42.3 %) | -0.1699 GHz (-3.8 %) |  |
|  |  |  | ss_hot | 5.95 GHz | 1.45 GHz (32.2 %) | 5.785 GHz | 1.285 GHz (28.6 %) | -0.1646 GHz (-3.7 %) |  |
|  |  |  | ss_cold | 5.559 GHz | 1.059 GHz (23.5 %) | 5.42 GHz | 0.9203 GHz (20.5 %) | -0.139 GHz (-3.1 %) |  |
|  |  |  | ff_cold | 7.695 GHz | 3.195 GHz (71.0 %) | 7.518 GHz | 3.018 GHz (67.1 %) | -0.1773 GHz (-3.9 %) |  |
|  |  |  | ff_hot | 8.389 GHz | 3.889 GHz (86.4 %) | 8.174 GHz | 3.674 GHz (81.7 %) | -0.2147 GHz (-4.8 %) |  |
| band_overlap | schematic, oscillator bench | at least 10 % | tt | 78.51 % | 68.51 % (685.1 %) | 78.53 % | 68.53 % (685.3 %) | +0.02 % (+0.2 %) |  |
|  |  |  | ss_hot | 76.44 % | 66.44 % (664.4 %) | 76.45 % | 66.45 % (664.5 %) | +0.01 % (+0.1 %) |  |
|  |  |  | ss_cold | 79.81 % | 69.81 % (698.1 %) | 79.82 % | 69.82 % (698.2 %) | +0.01 % (+0.1 %) |  |
|  |  |  | ff_cold | 80.4 % | 70.4 % (704.0 %) | 80.39 % | 70.39 % (703.9 %) | -0.01 % (-0.1 %) |  |
|  |  |  | ff_hot | 76.67 % | 66.67 % (666.7 %) | 76.69 % | 66.69 % (666.9 %) | +0.02 % (+0.2 %) |  |
| supply_pushing | schematic, oscillator bench | at most 0.25 %/% | tt | 0.1261 %/% | 0.1239 %/% (49.6 %) | 0.1265 %/% | 0.1235 %/% (49.4 %) | +0.0004 %/% (+0.2 %) |  |
|  |  |  | ss_hot | 0.1764 %/% | 0.0736 %/% (29.4 %) | 0.1775 %/% | 0.0725 %/% (29.0 %) | +0.0011 %/% (+0.4 %) |  |
|  |  |  | ss_cold | 0.2038 %/% | 0.0462 %/% (18.5 %) | 0.2064 %/% | 0.0436 %/% (17.4 %) | +0.0026 %/% (+1.0 %) |  |
|  |  |  | ff_cold | 0.0987 %/% | 0.1513 %/% (60.5 %) | 0.0978 %/% | 0.1522 %/% (60.9 %) | -0.0009 %/% (-0.4 %) |  |
|  |  |  | ff_hot | 0.084 %/% | 0.166 %/% (66.4 %) | 0.0841 %/% | 0.1659 %/% (66.4 %) | +0.0001 %/% (+0.0 %) |  |
| jitter | model, estimate from .noise and the ring's impulse sensitivity | at most 4 ps | tt | 18.34 ps | -14.34 ps (-358.5 %) | 17.42 ps | -13.42 ps (-335.5 %) | -0.9225 ps (-23.1 %) | fails at 1 and 2 |
|  |  |  | ss_hot | 17.13 ps | -13.13 ps (-328.3 %) | 17.15 ps | -13.15 ps (-328.8 %) | +0.0196 ps (+0.5 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -14.62 ps (-365.5 %) | 18.65 ps | -14.65 ps (-366.4 %) | +0.0324 ps (+0.8 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -13.42 ps (-335.6 %) | 17.46 ps | -13.46 ps (-336.5 %) | +0.0361 ps (+0.9 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -12.41 ps (-310.3 %) | 16.67 ps | -12.67 ps (-316.8 %) | +0.2605 ps (+6.5 %) | fails at 1 and 2 |
| jitter_stretch | model, estimate from .noise and the ring's impulse sensitivity | at most 3 ps (stretch) | tt | 18.34 ps | -15.34 ps (-511.4 %) | 17.42 ps | -14.42 ps (-480.6 %) | -0.9225 ps (-30.7 %) | fails at 1 and 2, largest move |
|  |  |  | ss_hot | 17.13 ps | -14.13 ps (-471.1 %) | 17.15 ps | -14.15 ps (-471.7 %) | +0.0196 ps (+0.7 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -15.62 ps (-520.7 %) | 18.65 ps | -15.65 ps (-521.8 %) | +0.0324 ps (+1.1 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -14.42 ps (-480.8 %) | 17.46 ps | -14.46 ps (-482.0 %) | +0.0361 ps (+1.2 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -13.41 ps (-447.0 %) | 16.67 ps | -13.67 ps (-455.7 %) | +0.2605 ps (+8.7 %) | fails at 1 and 2 |
| duty_cycle | schematic, buffer bench | at least 48 and at most 52 % (stretch) | tt | 48.63 % | 0.634 % (1.3 %) | 48.53 % | 0.527 % (1.1 %) | -0.107 % (-0.2 %) |  |
|  |  |  | ss_hot | 48.4 % | 0.4 % (0.8 %) | 48.28 % | 0.282 % (0.6 %) | -0.118 % (-0.2 %) |  |
|  |  |  | ss_cold | 48.5 % | 0.503 % (1.0 %) | 48.36 % | 0.357 % (0.7 %) | -0.146 % (-0.3 %) |  |
|  |  |  | ff_cold | 48.77 % | 0.768 % (1.6 %) | 48.66 % | 0.656 % (1.4 %) | -0.112 % (-0.2 %) |  |
|  |  |  | ff_hot | 48.45 % | 0.448 % (0.9 %) | 48.31 % | 0.313 % (0.7 %) | -0.135 % (-0.3 %) |  |
| divider_counts | schematic, divider bench | at most 0 cycles | tt | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_cold | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ff_cold | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ff_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
| reference_spur | schematic, detector and pump bench | at most -32 dBc | tt | -86.23 dBc | 54.23 dBc (169.5 %) | -89.6 dBc | 57.6 dBc (180.0 %) | -3.37 dBc (-10.5 %) |  |
|  |  |  | ss_hot | -92.55 dBc | 60.55 dBc (189.2 %) | -101.5 dBc | 69.47 dBc (217.1 %) | -8.92 dBc (-27.9 %) |  |
|  |  |  | ss_cold | -88.84 dBc | 56.84 dBc (177.6 %) | -90.53 dBc | 58.53 dBc (182.9 %) | -1.69 dBc (-5.3 %) |  |
|  |  |  | ff_cold | -82.92 dBc | 50.92 dBc (159.1 %) | -84.84 dBc | 52.84 dBc (165.1 %) | -1.92 dBc (-6.0 %) |  |
|  |  |  | ff_hot | -85.87 dBc | 53.87 dBc (168.3 %) | -90.56 dBc | 58.56 dBc (183.0 %) | -4.69 dBc (-14.7 %) |  |
| dead_zone | schematic, detector and pump bench | at most 2 ps | tt | 0.313 ps | 1.687 ps (84.4 %) | 0.218 ps | 1.782 ps (89.1 %) | -0.095 ps (-4.8 %) |  |
|  |  |  | ss_hot | 0.311 ps | 1.689 ps (84.5 %) | 0.174 ps | 1.826 ps (91.3 %) | -0.137 ps (-6.9 %) |  |
|  |  |  | ss_cold | 0.262 ps | 1.738 ps (86.9 %) | 0.212 ps | 1.788 ps (89.4 %) | -0.05 ps (-2.5 %) |  |
|  |  |  | ff_cold | 0.242 ps | 1.758 ps (87.9 %) | 0.203 ps | 1.797 ps (89.8 %) | -0.039 ps (-1.9 %) |  |
|  |  |  | ff_hot | 0.273 ps | 1.727 ps (86.3 %) | 0.27 ps | 1.73 ps (86.5 %) | -0.003 ps (-0.2 %) |  |
| offset_mismatch | schematic, detector and pump bench | at most 40 ps | tt | 21.62 ps | 18.38 ps (45.9 %) | 24.75 ps | 15.25 ps (38.1 %) | +3.125 ps (+7.8 %) |  |
|  |  |  | ss_hot | 29.65 ps | 10.35 ps (25.9 %) | 34.13 ps | 5.869 ps (14.7 %) | +4.483 ps (+11.2 %) |  |
|  |  |  | ss_cold | 29.37 ps | 10.63 ps (26.6 %) | 32.8 ps | 7.201 ps (18.0 %) | +3.431 ps (+8.6 %) |  |
|  |  |  | ff_cold | 24.62 ps | 15.38 ps (38.5 %) | 27.06 ps | 12.94 ps (32.4 %) | +2.44 ps (+6.1 %) |  |
|  |  |  | ff_hot | 18.46 ps | 21.54 ps (53.8 %) | 21.73 ps | 18.27 ps (45.7 %) | +3.262 ps (+8.2 %) |  |
| vctrl_leakage | schematic, detector and pump bench | at most 5 nA | tt | 0.7025 nA | 4.298 nA (86.0 %) | 0.7025 nA | 4.298 nA (86.0 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_hot | 0.6203 nA | 4.38 nA (87.6 %) | 0.6203 nA | 4.38 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_cold | 0.6206 nA | 4.379 nA (87.6 %) | 0.6206 nA | 4.379 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_cold | 0.8148 nA | 4.185 nA (83.7 %) | 0.8148 nA | 4.185 nA (83.7 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_hot | 0.8344 nA | 4.166 nA (83.3 %) | 0.8344 nA | 4.166 nA (83.3 %) | +0 nA (+0.0 %) |  |
| loop_bandwidth | model | at least 3 and at most 8 MHz | tt | 4.26 MHz | 1.26 MHz (42.0 %) | 4.221 MHz | 1.221 MHz (40.7 %) | -0.0385 MHz (-1.3 %) |  |
|  |  |  | ss_hot | 4.323 MHz | 1.323 MHz (44.1 %) | 4.392 MHz | 1.392 MHz (46.4 %) | +0.0695 MHz (+2.3 %) |  |
|  |  |  | ss_cold | 4.198 MHz | 1.198 MHz (39.9 %) | 4.359 MHz | 1.359 MHz (45.3 %) | +0.1609 MHz (+5.4 %) |  |
|  |  |  | ff_cold | 4.553 MHz | 1.553 MHz (51.8 %) | 4.434 MHz | 1.434 MHz (47.8 %) | -0.1197 MHz (-4.0 %) |  |
|  |  |  | ff_hot | 4.618 MHz | 1.618 MHz (53.9 %) | 4.438 MHz | 1.438 MHz (47.9 %) | -0.1801 MHz (-6.0 %) |  |
| phase_margin | model | at least 50 deg | tt | 61.27 deg | 11.27 deg (22.5 %) | 61.23 deg | 11.23 deg (22.5 %) | -0.035 deg (-0.1 %) |  |
|  |  |  | ss_hot | 61.16 deg | 11.16 deg (22.3 %) | 61.19 deg | 11.19 deg (22.4 %) | +0.035 deg (+0.1 %) |  |
|  |  |  | ss_cold | 61.11 deg | 11.11 deg (22.2 %) | 61.27 deg | 11.27 deg (22.5 %) | +0.156 deg (+0.3 %) |  |
|  |  |  | ff_cold | 59.56 deg | 9.565 deg (19.1 %) | 59.3 deg | 9.304 deg (18.6 %) | -0.261 deg (-0.5 %) |  |
|  |  |  | ff_hot | 61.45 deg | 11.45 deg (22.9 %) | 61.33 deg | 11.33 deg (22.7 %) | -0.116 deg (-0.2 %) |  |
| lock_time | model with the logic's RTL | at most 10 us | tt | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ss_hot | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ss_cold | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ff_cold | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ff_hot | 5.81 us | 4.19 us (41.9 %) | 5.81 us | 4.19 us (41.9 %) | +0 us (+0.0 %) |  |
| lock_typical | schematic, closed-loop run | at least 1 | tt | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
| lock_all_corners | schematic, closed-loop run | at least 1 | tt | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ss_hot | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ss_cold | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ff_cold | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ff_hot | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
| static_phase_error | schematic, closed-loop run | at most 40 ps | tt | 8.12 ps | 31.88 ps (79.7 %) | 6.21 ps | 33.79 ps (84.5 %) | -1.91 ps (-4.8 %) |  |
|  |  |  | ss_hot | 9.01 ps | 30.99 ps (77.5 %) | 3.37 ps | 36.63 ps (91.6 %) | -5.64 ps (-14.1 %) |  |
|  |  |  | ss_cold | 9.34 ps | 30.66 ps (76.7 %) | 6.25 ps | 33.75 ps (84.4 %) | -3.09 ps (-7.7 %) |  |
|  |  |  | ff_cold | 7.24 ps | 32.76 ps (81.9 %) | 5.28 ps | 34.72 ps (86.8 %) | -1.96 ps (-4.9 %) |  |
|  |  |  | ff_hot | 8.09 ps | 31.91 ps (79.8 %) | 5.79 ps | 34.21 ps (85.5 %) | -2.3 ps (-5.7 %) |  |
| model_agreement | model and schematic | at most 20 % | tt | 6.77 % | 13.23 % (66.2 %) | 5.39 % | 14.61 % (73.0 %) | -1.38 % (-6.9 %) |  |
|  |  |  | ss_hot | 5.45 % | 14.55 % (72.8 %) | 2.76 % | 17.24 % (86.2 %) | -2.69 % (-13.5 %) |  |
|  |  |  | ss_cold | 6.74 % | 13.26 % (66.3 %) | 5.04 % | 14.96 % (74.8 %) | -1.7 % (-8.5 %) |  |
|  |  |  | ff_cold | 7.15 % | 12.85 % (64.2 %) | 6.43 % | 13.57 % (67.8 %) | -0.72 % (-3.6 %) |  |
|  |  |  | ff_hot | 6.89 % | 13.11 % (65.5 %) | 5.57 % | 14.43 % (72.2 %) | -1.32 % (-6.6 %) |  |
| power_analog | schematic, closed-loop run | at most 20 mW | tt | 1.623 mW | 18.38 mW (91.9 %) | 1.679 mW | 18.32 mW (91.6 %) | +0.056 mW (+0.3 %) |  |

The rows logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routing and power_logic were not run.

### Bench layout

Each bench runs every simulation whose figures it prints in its own run folder, and no result is kept between runs or handed from one bench to another. So the pump, blocks, model and loop benches each run the detector and pump parts that they need at a corner, and the filter resistor fault's copy reruns the model bench at every corner.

signoff starts the blocks, model, pump, loop and logic benches as `build/venv/bin/python -m bench.txclk_bench BENCH` from the project's root. `bench` is a Python package with a subpackage for each folder below, and `model` is the package of the model's Python modules. Every import names its package (for example `from bench.common import measure` or `from model import run_model`), and each bench folder also holds the decks of its own modules. You run every Python script of the project with `python -m` from the root in the same way, for example `build/venv/bin/python -m model.make_cases`.

| Folder | What it holds |
|---|---|
| `bench/common` | ngspice runs and the corner, netlist text, waveform measurements, stimulus lines, the band search, the merging of parallel devices |
| `bench/blocks` | the blocks bench, which runs the parts below at the model's lock points |
| `bench/oscillator` | oscillator points, the bias start-up run, the ring's loop gain at its balanced point, the control window after calibration, the ring's isum sweep, the hand-run bias chain deck |
| `bench/divider` | the divider counts, delay and first edge after the release |
| `bench/pump` | the pump bench: force taps, leakage, pump currents, dead-zone sweep, offsets, the filter fit |
| `bench/model` | the model bench, the calibration on measured oscillator points that it and the loop bench share, the detector parts that the model needs, the model's rows for every N, the reference spur |
| `bench/duty` | the clock buffer's duty cycle over the mismatch seeds |
| `bench/noise` | the jitter estimate's ring, chain and loop parts, and `make isf-check` |
| `bench/loop` | the loop bench: the settling and in-lock runs and the full loop |
| `bench/logic` | the logic bench around the model and the reset check in Icarus |
| `bench/flow` | the flow bench's corner timing script and report reader |
| `bench/docs` | the datasheet, run record, results and wireload tables, and the plots |

### Logic layout

The flow bench takes the control logic through the kit's stock OpenROAD flow onto the ASAP7 low-threshold cells, routes it and times the final database at the slow and fast Liberty corners with a 5 % derate. In the clean-clone CI run of commit 33453d1 the routed layout (flow bench) gave 0.880 ns of setup slack (slow corner), 0.0150 ns of hold slack (fast corner), no detailed-route violation and 0.2125 mW of logic power at 250 MHz from the typical Liberty, for 1808 cells in 232 µm², in 413 s of CPU time. The trim table regenerated for the 8.2 kOhm filter is the only change of the logic since the run of bbd2043, which gave 1826 cells in 234 µm² and 0.0148 ns of hold slack. The hold repair fault's flow gave -0.0033 ns of hold slack at the fast corner (395 s of CPU time), against -0.0058 ns in the run of bbd2043. Its settings, constraints and results are in `flow/README.md`.

### Sign-off run

The table below was written by `bench/docs/results_table.py` from the values of the clean-clone CI run of commit 33453d1 (`.ci/run` with an empty HOME, which runs `make check`), and gives every row that the run measured at every corner. Rows that the specification gives at tt only, and the logic and flow benches, which have no corner, show no run at the other corners. Every row met its limit at every corner, jitter among them, and both stretch rows met their aims (duty_cycle 48.40 to 48.83 %, jitter_stretch 2.24 to 2.77 ps against 3 ps). The goal power_total_mw, power_analog plus power_logic, came out at 7.90 mW against at most 20 mW, with 7.688 mW in the analog part against 1.623 mW on the first chain (loop bench at tt, clean-clone CI run of commit bbd2043).

The run caught three of its four faults. The band search fault gave 61 failed checks of logic_bench, the filter resistor fault took phase_margin to 37.5 to 48.0 degrees at every corner, and the flow hold repair fault gave -0.0033 ns of logic_hold_slack. The pump dummy switch fault took vctrl_leakage to 260 to 972 nA at every corner, but at ff_cold the faulted pump bench printed its leakage and then stopped at its 13th mismatch seed, whose operating point failed. signoff takes a row with a run that gave no value as an error and not as a failure, so that fault was not counted as caught, the faults check failed and the run ended SIGNOFF FAIL. The items of `signoff/pending` stay open as well, among them case-fixed-code-temperature, noise-budget and model-bench. The same run is recorded in `doc/results/` and is the source of the datasheet, `doc/datasheet.md`.

The clean-clone CI run of commit 578e50c, which makes every run that KLU leaves without an operating point again with the default solver, gave the same figure for every row at every corner, caught all four faults (the pump fault's bench at ff_cold reran its seed 13 with the default solver and ended), and ended SIGNOFF PASS in 2567 s of wall time and 158.0 CPU-minutes (user 155m28s, system 2m32s). `doc/results/` and the datasheet still record the run of 33453d1.

| Row | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| tuning_low | GHz | 1.726 | 1.718 | 1.491 | 1.953 | 2.316 | blocks, schematic |
| tuning_high | GHz | 6.501 | 5.687 | 6.081 | 7.737 | 7.438 | blocks, schematic |
| band_overlap | % | 58.58 | 57.94 | 53.8 | 59.93 | 63.28 | blocks, schematic |
| supply_pushing | %/% | 0.1296 | 0.1695 | 0.2233 | 0.0987 | 0.0933 | blocks, schematic |
| divider_counts | cycles | 0 | 0 | 0 | 0 | 0 | blocks, schematic |
| reference_spur | dBc | -81.82 | -90.59 | -83.67 | -77.79 | -82.3 | blocks, schematic, at the model lock point of each N |
| dead_zone | ps | 0.311 | 0.246 | 0.257 | 0.223 | 0.26 | pump, schematic |
| offset_mismatch | ps | 21.64 | 29.76 | 29.38 | 24.64 | 18.49 | pump, schematic, 20 seeds |
| vctrl_leakage | nA | 0.66 | 0.5535 | 0.5992 | 0.7903 | 0.7798 | pump, schematic |
| jitter | ps | 2.328 | 2.542 | 2.244 | 2.312 | 2.766 | blocks, estimate from simulated sensitivities and device noise, N = 16 |
| loop_bandwidth | MHz | 6.514 | 6.398 | 6.339 | 6.57 | 6.745 | blocks, model |
| phase_margin | deg | 61.4 | 59.57 | 61.6 | 61.66 | 61.35 | blocks, model |
| lock_time | us | 5.514 | 5.514 | 5.514 | 5.514 | 5.81 | blocks, model |
| duty_cycle | % | 48.65 | 48.4 | 48.51 | 48.83 | 48.53 | blocks, schematic, 20 seeds, stretch |
| jitter_stretch | ps | 2.328 | 2.542 | 2.244 | 2.312 | 2.766 | blocks, estimate, stretch |
| lock_typical |  | 1 | not run | not run | not run | not run | loop, schematic |
| lock_all_corners |  | 1 | 1 | 1 | 1 | 1 | loop, schematic |
| static_phase_error | ps | 10.12 | 9.3 | 10.73 | 8.42 | 9.02 | loop, schematic |
| model_agreement | % | 6.92 | 5.76 | 6.68 | 7.04 | 6.58 | loop, model against schematic |
| power_analog | mW | 7.688 | not run | not run | not run | not run | loop, schematic |
| logic_bench | checks | 0 | not run | not run | not run | not run | logic, model around the RTL |
| logic_reset | outputs | 0 | not run | not run | not run | not run | logic, RTL in Icarus |
| logic_setup_slack | ns | 0.8804 | not run | not run | not run | not run | flow, routed, worst of the slow and fast Liberty corners |
| logic_hold_slack | ns | 0.015 | not run | not run | not run | not run | flow, routed, worst of the slow and fast Liberty corners |
| logic_routing | violations | 0 | not run | not run | not run | not run | flow, routed |
| power_logic | mW | 0.2125 | not run | not run | not run | not run | flow, routed, typical Liberty at 250 MHz |

### CPU time

The CPU time of each bench at each corner in the clean-clone CI run of commit 33453d1. Each figure is the bench's own cpu_s, except for the loop bench, whose cpu_s covers its in-lock run alone, and the pump fault at ff_cold, which stopped before it printed one. Those are the sum of the CPU times of the runs in the bench's log. No bench reads a result of another, so each bench pays for every run that it prints.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pump | 96 s | 87 s | 93 s | 98 s | 95 s |
| blocks | 641 s | 483 s | 513 s | 490 s | 453 s |
| of which the control window part | 182 s | 41 s | 54 s | 46 s | 40 s |
| loop | 446 s | 307 s | 304 s | 254 s | 244 s |
| filter resistor fault, blocks | 622 s | 483 s | 529 s | 555 s | 543 s |
| pump dummy switch fault, pump | 99 s | 16 s | 102 s | 77 s | 17 s |

The flow bench took 413 s of CPU time and its hold repair fault 395 s, and the logic bench 47 s and its fault 36 s. The loop bench at tt includes the 5 ps capped comparison run (160 s). The pump fault's bench stops after its leakage at ss_hot and ff_hot, where the faulted detector has no balance, and at ff_cold it stopped at its 13th mismatch seed (Sign-off run above). The clean-clone CI runs of this work, each `.ci/run` with an empty HOME on this machine with eight cores:

| Commit | Wall time | CPU time (user and system) | What changed |
|---|---|---|---|
| 8217863 | 2755 s | 188 CPU-minutes | before the store of parts |
| 6a040d7 | 1825 s | 144.9 CPU-minutes | store of parts, shared detector runs |
| f16740e | 1605 s | 126.4 CPU-minutes | oscillator part at taps rounded to 0.1 mV, so the filter fault reads it back at every corner |
| 698e754 | 1797 s | 157.7 CPU-minutes | the spur part, seven reference periods a run |
| e149411 | 1687 s | 138.7 CPU-minutes | the spur runs cut to four periods |
| 40a37d7 | 1538 s | 130.2 CPU-minutes | the highest spur picked in the measure module |
| 2e38a5b | 1664 s | 136.9 CPU-minutes | the waveform checks of the spur and duty measurements in one place |
| 06ceee0 | 2170 s | 166.1 CPU-minutes | the jitter estimate (ring, chain and loop parts) and the duty seeds in the blocks bench |
| 5d26698 | 1361 s | 122.4 CPU-minutes | the flow bench and its hold repair fault, and the bring-up tests |
| bbd2043 | 2661 s | 179.4 CPU-minutes | no store of results, the detector's reset delay, the divider's release flop and sweep, the start-up run from a supply ramp, the control window part, the settling run's step |
| 33453d1 | 2435 s | 145.2 CPU-minutes | bias chain rebuilt for noise |

The run of 33453d1 cost 145.2 CPU-minutes (user 142m42s, system 2m27s) in 2435 s of wall time. That is under the 180 that land within 120 minutes on a 2-core machine, and under the 150 that the work aims at by 4.8 CPU-minutes. The largest single cost is still the filter resistor fault, which must fail phase_margin and so reruns the whole blocks bench at every corner (2731 s, 45.5 CPU-minutes), because the specification's limits name the model's rows as blocks figures (model-bench in `signoff/pending`). The control window part adds 364 s to the blocks bench over the five corners and 368 s in the filter fault. The pump bench took 87 to 98 s a corner against 168 to 198 s in the run of bbd2043, with the same detector and pump cells, and that drop was not traced to a change of its runs. The same benches have cost 20 to 50 % more CPU time in one CI run than in another with the same steps (the runs of 698e754 and f16740e), so the machine's load can move the total by 30 CPU-minutes or more, and the margin to 150 is inside that spread. The architecture gives the pump 4, blocks 6, loop 9 and the noise budget 3 CPU-minutes a corner. The pump and loop benches meet it, and the blocks bench, which holds the noise budget's parts, stays inside their 9 CPU-minutes together at every corner but tt (10.7).

## Sign-off

The project needs `signoff`, the sign-off command of this machine, on the PATH together with ngspice 45, Verilator, Icarus Verilog, Yosys and the ASAP7 kit in `$PDK_ROOT`. Its configuration is `signoff/txclk.toml`, which includes the specification's limits in `signoff/txclk.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While rows are still pending the verdict is SIGNOFF OPEN.

The configuration holds four faults, each a patch that signoff applies to a copy of the project and that says in its first lines that it is a deliberate test bug. A band search that keeps a bit on the wrong side of the count must fail logic_bench, the filter resistor left at its former 3.33 kOhm must fail phase_margin through the model, and the pump's UP dummy switch wired to the idle node must fail vctrl_leakage, and the flow left at its stock repair of the slow corner alone, without the hold margin, must fail logic_hold_slack. The second and third replace the specification's detector and trim faults, for the reasons in Oscillator plan changes (sections Detector fault and Trim fault).

## Commands

You run the project's tests, the whole sign-off and then the pending list with `make check`, which is also what CI runs (`.ci/run`):

```
make check
```

You run one bench at one corner with the targets below. `CORNER=ss` runs both slow corners and `CORNER=ff` both fast corners, each under its own name, and the five corners are tt, ss_hot, ss_cold, ff_cold and ff_hot. An unknown corner stops with the list before anything is written.

```
make blocks CORNER=ff
make loop CORNER=ss
```

The targets `make blocks`, `make noise`, `make loop`, `make loop-step-check`, `make loop-full` and `make loop-bringup` run each bench at all the corners of CORNER in one signoff call, so every corner's folder stays until that bench runs again, the blocks bench's `model_parameters.json` among its files. signoff prints a bench's figures only when it ends, so the target first names each corner's live log, for example `build/signoff/txclk.sim.loop/spec/loop/ss_hot/command.log`, which you can follow with `tail -f`.

Every target creates a Python environment in `build/venv` from `requirements.txt` and builds the model on first use.

| Target | What it runs |
|---|---|
| `make check` | the tests in `tests/`, the model build, `signoff run signoff/txclk.toml`, and the pending list |
| `make blocks` | the blocks, pump and model benches at the corners of CORNER, which also write the model's parameters |
| `make loop` | the loop bench at each corner of CORNER: calibration in the model, the settling run and ten cycles on transistors |
| `make loop-step-check` | the loop bench with the settling run repeated at a 5 ps cap over 110 cycles, which fails when the two differ by 1 ps or more (settling_step_error_ps, about 160 CPU-seconds more at tt) |
| `make tuning` | the blocks bench at one corner, and its tuning-curve plot in `doc/` |
| `make noise` | the blocks bench at each corner of CORNER, with its jitter budget by source, and at tt the phase-noise plot `doc/phase_noise_tt.png` |
| `make wireload` | the blocks, model, pump and loop benches at every corner (or at CORNER) at wire_scale 1 and 2, and the table `doc/wireload.md` |
| `make isf-check` | the ring's ISF against a transient with a seeded noise current at CORNER, into `doc/isf_check.md` (about 15 CPU-minutes) |
| `make loop-full` | the whole loop on transistors for 250 reference cycles (hours of CPU) |
| `make loop-bringup` | the behavioural loop and each swap to transistors, as in `doc/bringup.md` |
| `make model` | the Verilator build of the model around the RTL |
| `make bringup` | the C bring-up code in `sw/` on the model at RATE (6G, 7G, 8G or 9G) and CORNER, described in `sw/README.md` |
| `make record RUN=DIR` | copies the small result files of a sign-off run folder (`build/signoff/txclk` of a clean clone's CI run) into `doc/results/`: values, verdict and row status, each corner's jitter budget, the blocks and model benches' model parameters, and the run's commit, command and date |
| `make datasheet` | the lock transient plot `doc/lock_transient_tt.png` from the model with the recorded tt parameters, then `doc/datasheet.md` from `doc/results/` and the committed documents |
| `make rtl-lint`, `make rtl-synth` | Verilator lint with -Wall and Yosys synthesis onto the ASAP7 cells |
| `make flow` | the flow bench: the control logic through the stock OpenROAD flow, timed at the slow and fast corners (about 10 CPU-minutes) |
| `make flow-picture` | the routed layout picture `doc/flow_layout.png` from the last flow run |

The bias start-up run steps only band 7 to 8 by default. `TXCLK_BAND_STEPS=ends make blocks` adds the steps from band 0 to 1 at the low tap and from 14 to 15 at the high tap.

The logic bench's corner cases in `tests/cases/corners/` are written by `build/venv/bin/python -m model.make_cases --from-run DIRECTORY` from the model parameters of a recorded blocks run at the five corners, and each case names its run. The results table of the sign-off run is written by `bench/docs/results_table.py` from that run's `spec/values.csv`.

## Documents

| Document | Where |
|---|---|
| Oscillator plan changes, the changed plan and its reasons | `doc/plan_changes.md` |
| Design review, with the second review's cases | `doc/design_review.rst` |
| Supply pushing and jitter attempts | `doc/attempts/` |
| Design failures, each with its cause and fix | `doc/failures/` |
| Loop bring-up | `doc/bringup.md` |
| Tuning curves at tt, plotted by `bench/docs/plot_tuning.py` from the blocks bench's `tuning.txt` at tt in the clean-clone CI run of commit 33453d1 | `doc/tuning_tt.png` |
| Phase noise by source at tt, plotted by `bench/docs/plot_noise.py` from the blocks bench's `noise_budget.json` at tt in the clean-clone CI run of commit 33453d1, because the copy in `doc/results/` keeps only the shares | `doc/phase_noise_tt.png` |
| ISF check against a seeded noise current | `doc/isf_check.md` |
| Figures and margins at doubled wire loads, from `make wireload` at commit 6b156f5 on the first bias chain, not run again on the rebuilt chain | `doc/wireload.md` |
| Control logic | `rtl/README.md` |
| Logic layout | `flow/README.md` |
| Routed logic layout | `doc/flow_layout.png` |
| Real-number model | `model/README.md` |
| Datasheet, generated by `make datasheet` from the recorded run in `doc/results/` | `doc/datasheet.md` |
| Lock transient from a cold start at tt (model) | `doc/lock_transient_tt.png` |
| Bring-up code | `sw/README.md` |
