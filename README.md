# nestring-txclk

nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz, for line rates of 6 to 9 Gb/s. It is a pre-layout design on the ASAP7 predictive FinFET models, low-threshold devices only, for 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica stage and a follower hold the load bias vbp at the replica's low output level, so the swing is set by the tail current and not by the supply. An amplifier in the replica bias holds the reference device's drain one follower Vgs below vdd, so the reference sees the same supply-following Vds as the ring's tails and their current does not follow vdd. Serializer ripple on vdd therefore moves the frequency by at most 0.21 %/% at any corner without a regulator (schematic, blocks bench at the five corners, commit acdb8da).

Coarse frequency comes from 16 bands and fine frequency from the control voltage. vtoi turns vctrl into one unit current, I_f + G·vctrl, where I_f copies the constant-gm reference and G comes from a resistor, and band_dac mirrors that unit 6 + band times into the ring's tail reference. Because vctrl tunes a fixed fraction of every band, Kvco/N stays between 0.37 and 0.56 GHz/V at every corner and N (schematic gain at the model's lock point, same runs), and the pump trim absorbs the rest. The loop is a third-order charge-pump PLL with a tri-state detector, a current-steering pump of 1.5 µA × (trim + 4) that follows vdd/R, and a series R-C filter (3.33 kOhm, 57 pF) with a 3.9 pF shunt.

The control logic starts the bias, finds the band by a binary search over 64-cycle windows, sets the pump trim from two 256-cycle counts at the ends of the control window, then releases the loop and watches for lock and loss of lock. It is synthesisable SystemVerilog in `rtl/`, described with its ports and sequence in `rtl/README.md`.

## Block diagram

```
 ref ──►┌─────┐ up/dn ┌──────┐ vctrl ┌─────────────┐
        │ pfd │──────►│ pump │──┬───►│ loop_filter │
 fb ───►└─────┘       └──────┘  │    └─────────────┘
  ▲                  trim ▲     ├───► vctrl_force (calibration taps)
  │                       │     ▼
  │                vbn_pump ┌──────┐ vunit ┌──────────┐ isum ┌──────────────┐ vtail, vbp ┌──────────────┐
  │                       │ │ vtoi │──────►│ band_dac │─────►│ replica_bias │───────────►│ ring, four   │
  │                       │ └──────┘       └──────────┘      └──────────────┘            │ delay_cells  │
  │   ┌──────────┐        │     ▲  band ──────►┘                                         └──────┬───────┘
  │   │ bias_gen │── vbn ─┴─────┘                                                               │
  │   └──────────┘                                                  clk_out 20 fF ◄── buffer ◄──┤
  │   ┌──────────┐   ┌───────────┐   ┌──────────────────┐                                       │
  └───│ prog_div │◄──│ div2_tspc │◄──│ buffer, drive/16 │◄──────────────────────────────────────┘
      │ ÷6 to ÷9 │   └───────────┘   └──────────────────┘
      └──────────┘
```

Each leaf block is one hand-written subcircuit in `spice/`, with the reason for each size beside the device. `spice/ring.sp` and `spice/txclk_pll.sp` are the levels above: `txclk_core` holds the bias, detector, pump, filter and force, `txclk_vco` the bias chain, ring and both buffers, and `txclk_oscillator` the VCO with its dividers. The divider buffer is the clock buffer with its output stages scaled to a sixteenth for its small load.

## Registers

| Register | Address | Bits | Access |
|---|---|---|---|
| ID | 0x0 | 0x71 | read |
| CTRL | 0x1 | 0 start (clears itself), 2:1 n_sel, 3 manual, 4 auto_recal | read and write |
| STATUS | 0x2 | 0 lock, 1 loss_of_lock, 2 ref_lost, 3 fail, 4 busy, 5 cal_done | read, write 1 to clear bits 1 and 2 |
| BAND | 0x3 | 3:0 band found, or the band for manual mode | read and write |
| TRIM | 0x4 | 3:0 trim found, or the trim for manual mode | read and write |
| COUNT | 0x5 | low byte of the last window count | read |
| DELTA | 0x6 | last gain count difference, 0 to 255 | read |

You start a calibration by writing CTRL with start set and the n_sel you want. lock is set after six windows of exactly 64 in a row, and fail is set when the ring cannot reach the rate at band 0 or band 15.

## Results

Every figure below is from ngspice 45 on the schematic netlists with mismatch off, except offset_mismatch (20 mismatch seeds) and the rows marked model, which come from the real-number model around the RTL with parameters measured on the transistors in the same bench at the same corner. No layout exists yet. Each figure names its run as bench, corner and commit. What is not met or not built is listed in `signoff/pending`.

### Blocks bench

The blocks bench measures the detector, pump and filter, the oscillator at the three taps of every band and again at 1.01 of vdd, the bias start-up and a band step, and the dividers, then runs the model's calibration for every N and the linear loop after trim. Last it reads the reference spur at each N's lock point. The detector, pump and filter run on transistors with the force off and vtoi's gate on vctrl, from the lock voltage and trim that the model's calibration chose for that N, with the feedback trailing the reference by the pump's balance phase. The ripple on vctrl is read over two reference periods after two, with its drift from any residual net charge taken off, and each harmonic A_k at k times the reference gives a sideband of 20 log10(Kvco A_k / (2 k f_ref)) with the oscillator gain at that lock point. The runs below are `signoff sim signoff/txclk.toml blocks` at the five corners, started at commit acdb8da. The parameter files of those runs carry the commit that was checked out when they were written (94e778e, and 4d42149 at ss_cold), whose changes after acdb8da touch only the loop bench, the netlist merger and the documents.

| Corner | fmin (GHz) | fmax (GHz) | Margin below 3.0 GHz | Margin above 4.5 GHz | Least band overlap | Worst pushing (%/%) | Bias start-up | Band step 7 to 8 | Divider errors | loop_bw_mhz | phase_margin_deg | lock_time_us | Band/trim at N = 12, 14, 16, 18 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.519 | 6.572 | 49.4 % | 46.1 % | 78.5 % | 0.126 | 69.7 ns | 6.2 ns | 0 | 4.26 | 61.3 | 5.51 | 4/4 6/4 8/4 10/5 |
| ss_hot | 1.677 | 5.949 | 44.1 % | 32.2 % | 76.4 % | 0.176 | 72.7 ns | 5.9 ns | 0 | 4.32 | 61.2 | 5.51 | 4/6 6/6 9/6 11/6 |
| ss_cold | 1.172 | 5.559 | 61.0 % | 23.5 % | 79.8 % | 0.204 | 93.2 ns | 7.5 ns | 0 | 4.20 | 61.1 | 5.51 | 7/3 9/4 12/4 15/4 |
| ff_cold | 1.605 | 7.696 | 46.5 % | 71.0 % | 80.4 % | 0.099 | 63.1 ns | 10.4 ns | 0 | 4.55 | 59.6 | 5.51 | 3/3 4/4 6/4 8/4 |
| ff_hot | 2.354 | 8.389 | 21.5 % | 86.4 % | 76.7 % | 0.084 | 44.6 ns | 4.9 ns | 0 | 4.62 | 61.4 | 5.81 | 0/6 2/5 3/6 5/6 |

The frequencies, overlap, pushing, start-up, band step and divider errors are schematic. loop_bw_mhz and phase_margin_deg are the model's, each the value with the least margin to its limits over the four N (every N is in the bench log), and lock_time_us is the model's worst N from a cold start, calibration included. Pushing is the worst magnitude over all 48 points of the band plan, with vctrl held at its absolute value, and it is worst at band 15 and the high tap at every corner. The trim lands on codes 3 to 6, which leaves three codes below and nine above at every corner and N. The start-up is far inside the sequencer's 256 ns bias wait, and every band step inside its 32 ns settling wait.

### Loop bench

The loop bench calibrates N = 16 in the model on oscillator points that it measures as the calibration visits them, then runs the specification's two runs. The settling run has every block on transistors except the oscillator and dividers, which are behavioural and fitted to the oscillator points at the same corner, and it starts from a 400 ps reference lead. The in-lock run puts every block on transistors for ten reference cycles, started in lock with a 50 ps lead. Both runs take the cells with each group of identical degenerated branches or parallel devices merged into one device (the pump's nine instances of every source position, bias_gen's nine pump diodes and band_dac's unit copies, which the runs at 94e778e and aaae160 did not merge yet). That is exact without mismatch, which both runs have, and it halves the settling run's CPU time. The bench checks that the merged pump gives the cell's currents at every trim code, within 4.2e-4 at tt.

| Corner | Run | Band, trim | Kvco at lock | Settling cycles | Locked | static_phase_error_ps | model_error_pct | Count errors, vc1 change | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| tt | loop, tt, 94e778e | 8, 4 | 7.38 GHz/V | 199 | yes | 7.94 | 6.38 | 0, +0.044 mV | 1.621 |
| ss_hot | loop, ss_hot, aaae160 | 9, 6 | 6.70 GHz/V | 204 | yes | 8.75 | 4.92 | 0, +0.083 mV | 1.493 |
| ss_cold | loop, ss_cold, dd772d9 | 12, 4 | 8.40 GHz/V | 193 | yes | 8.72 | 6.28 | 0, +0.081 mV | 1.445 |
| ff_cold | loop, ff_cold, aaae160 | 6, 4 | 7.81 GHz/V | 168 | yes | 7.56 | 7.25 | 0, +0.128 mV | 1.742 |
| ff_hot | loop, ff_hot, aaae160 | 3, 6 | 5.99 GHz/V | 192 | yes | 7.91 | 6.48 | 0, +0.145 mV | 1.735 |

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

`make isf-check CORNER=tt` checks the ring's ISF against a transient with a seeded white noise current into stage 1's outp (three seeds, 200 periods each, against noiseless runs on the same steps). The timing walk's diffusion came out 0.83 dB above the ISF's prediction, inside the 2 dB that the check allows (`doc/isf_check.md`, tt, commit 35d239b).

The estimate misses the specification's 4 ps at every corner, and it names the cause. The isum chain's shared devices, which move every tail at once, give most of it, and the ring's own white noise comes next. The table gives each source's own jitter through the loop at every corner, from the clean-clone CI run of commit 06ceee0 (blocks bench, N = 16, estimate), and the shares add in power to the total.

| Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| replica_bias | 12.81 ps | 11.23 ps | 12.54 ps | 13.02 ps | 11.88 ps |
| vtoi | 8.83 ps | 8.56 ps | 9.66 ps | 7.69 ps | 6.91 ps |
| band_dac | 6.17 ps | 5.45 ps | 6.44 ps | 5.57 ps | 5.21 ps |
| bias_gen | 6.05 ps | 6.36 ps | 6.30 ps | 4.99 ps | 5.13 ps |
| ring white | 4.12 ps | 4.54 ps | 3.50 ps | 4.16 ps | 4.99 ps |
| loop filter and force | 1.59 ps | 1.70 ps | 1.66 ps | 1.30 ps | 1.31 ps |
| ring flicker | 0.27 ps | 0.29 ps | 0.32 ps | 0.21 ps | 0.18 ps |
| pump | 0.26 ps | 0.32 ps | 0.28 ps | 0.20 ps | 0.22 ps |
| divider and detector | 0.19 ps | 0.35 ps | 0.18 ps | 0.13 ps | 0.22 ps |
| reference | 0.07 ps | 0.07 ps | 0.07 ps | 0.08 ps | 0.07 ps |
| clock buffer | 0.03 ps | 0.06 ps | 0.03 ps | 0.02 ps | 0.04 ps |
| total | 18.34 ps | 17.13 ps | 18.62 ps | 17.42 ps | 16.41 ps |

Five attempts at the cause are recorded in `doc/attempts/jitter-1.md` to `jitter-5.md`, and none is in the design. Widening the chain eightfold cut its share at tt from 12.5 ps to 4.4 to 5.7 ps (the chain without replica_bias), but its disabled operating point failed at three corners in the blocks bench's start-up run. A 250 Ohm or 125 Ohm tail resistor in replica_bias would take its share from 12.8 ps to 6.9 ps or less, but either the start-up run's operating point failed or the ring did not start from the balanced bias within 210 ns. An eightfold delay cell takes the ring's own share to 1.4 ps for 6.1 mW more at tt, which is worth little while the chain leads. The row stays on the pending list at 18.62 ps, its worst corner (ss_cold).

### Duty cycle

duty_pct is the clock buffer's duty cycle into 20 fF over 20 mismatch seeds at vth_sigma, the seed with the least margin to 48 and 52 %. Each seed runs the buffer alone, driven by one period of the ring's own clkp and clkn at the N = 16 lock point (from a nominal oscillator run, written as its first 15 harmonics) through the ring node's output resistance, which the same run measures. The ring's own mismatch is left out, because the buffer on the whole ring needs about 27 periods to settle, about 14 s of CPU a seed. A 40-period run of the whole oscillator at tt without mismatch put the buffer at 49.79 %, against 49.87 % for the same buffer in this bench (commit 260073f).

### Stored parts

The benches keep each costly part of a run in `build/results`, under a digest of everything that the part reads: the corner's header and the model cards that it includes, the subcircuits that the part's decks reach, the decks themselves, every file in `bench/`, ngspice, the OSDI model and the figures handed to the part. A part whose inputs are all unchanged is read back instead of run again. The log then says where it was read from and which run made it, prints the part's figure lines as they were and marks every other line of it as stored. The stored parts are the oscillator points with the start-up run, the divider, the force taps and idle currents, the pump currents, the dead-zone sweep, the force resistance, and the jitter estimate's ring, chain and loop parts and the duty-cycle seeds. The oscillator part runs at the force's taps rounded to 0.1 mV, which moves a point by about 0.6 MHz at most (0.01 %), so that a tap that moves by a microvolt does not run the whole part again, and the model takes the taps of that table.

So at each corner the pump, blocks and loop benches run each detector and pump run that they share only once, and the bench that comes second waits for the first. In the filter resistor fault's copy the blocks bench reruns what the filter reaches (the taps and idle currents, the dead-zone sweep, the force resistance, the filter and the model) and reads back the oscillator, the pump currents and the divider. You delete `build/results`, or run `make clean`, to run every part again.

### Sign-off run

The table below was written by `bench/results_table.py` from the values of the clean-clone CI run of commit 06ceee0 (`.ci/run` with an empty HOME, which runs `make check`), and gives every row that the run measured at every corner. Rows that the specification gives at tt only, and the logic bench, which has no corner, show no run at the other corners. Every figure met its limit except jitter and jitter_stretch. Every row that the run of 2e38a5b measured came out again exactly. The run caught all three faults (logic_bench 46 failed checks under the band search fault, vctrl_leakage 260 to 972 nA under the pump fault, loop_bw_mhz 8.11 to 10.29 MHz under the filter fault), and ended SIGNOFF OPEN. The jitter row and the four rows of the logic's flow, which is not built, are listed in `signoff/pending`. The stretch rows gate nothing: duty_cycle is inside 48 to 52 % at every corner, and jitter_stretch misses its 3 ps.

| Row | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| tuning_low | GHz | 1.519 | 1.677 | 1.171 | 1.605 | 2.354 | blocks, schematic |
| tuning_high | GHz | 6.572 | 5.95 | 5.559 | 7.695 | 8.389 | blocks, schematic |
| band_overlap | % | 78.51 | 76.44 | 79.81 | 80.4 | 76.67 | blocks, schematic |
| supply_pushing | %/% | 0.1261 | 0.1764 | 0.2038 | 0.0987 | 0.084 | blocks, schematic |
| divider_counts | cycles | 0 | 0 | 0 | 0 | 0 | blocks, schematic |
| reference_spur | dBc | -86.01 | -92.56 | -88.92 | -82.72 | -85.84 | blocks, schematic, at the model lock point of each N |
| dead_zone | ps | 0.25 | 0.177 | 0.213 | 0.212 | 0.236 | pump, schematic |
| offset_mismatch | ps | 23.05 | 31.44 | 31.43 | 23.8 | 18.57 | pump, schematic, 20 seeds |
| vctrl_leakage | nA | 0.7027 | 0.6203 | 0.6212 | 0.8147 | 0.8343 | pump, schematic |
| jitter | ps | 18.34 | 17.13 | 18.62 | 17.42 | 16.41 | blocks, estimate from simulated sensitivities and device noise, N = 16, not met |
| loop_bandwidth | MHz | 4.26 | 4.323 | 4.198 | 4.553 | 4.618 | blocks, model |
| phase_margin | deg | 61.27 | 61.16 | 61.11 | 59.56 | 61.45 | blocks, model |
| lock_time | us | 5.514 | 5.514 | 5.514 | 5.514 | 5.81 | blocks, model |
| duty_cycle | % | 48.63 | 48.4 | 48.5 | 48.77 | 48.45 | blocks, schematic, 20 seeds, stretch |
| jitter_stretch | ps | 18.34 | 17.13 | 18.62 | 17.42 | 16.41 | blocks, estimate, stretch, not met |
| lock_typical |  | 1 | not run | not run | not run | not run | loop, schematic |
| lock_all_corners |  | 1 | 1 | 1 | 1 | 1 | loop, schematic |
| static_phase_error | ps | 7.94 | 8.75 | 8.72 | 7.57 | 7.91 | loop, schematic |
| model_agreement | % | 6.42 | 4.92 | 6.28 | 7.29 | 6.48 | loop, model against schematic |
| power_analog | mW | 1.621 | not run | not run | not run | not run | loop, schematic |
| logic_bench | checks | 0 | not run | not run | not run | not run | logic, model around the RTL |
| logic_reset | outputs | 0 | not run | not run | not run | not run | logic, RTL in Icarus |

### CPU time

The CPU time of each bench at each corner in the clean-clone CI run of commit 06ceee0, as the sum of ngspice's CPU time over the runs in each bench's log. A run that two benches share is counted in the bench that ran it, and a part read back from the store costs nothing.

| Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pump | 127 s | 97 s | 120 s | 157 s | 158 s |
| blocks | 678 s | 616 s | 814 s | 789 s | 545 s |
| of which the jitter estimate and the duty seeds | 204 s | 183 s | 204 s | 232 s | 203 s |
| loop | 903 s | 946 s | 920 s | 818 s | 858 s |
| filter resistor fault, blocks | 63 s | 53 s | 90 s | 90 s | 74 s |
| pump dummy switch fault, pump | 200 s | 20 s | 216 s | 234 s | 32 s |

The pump fault's bench stops after its leakage at ss_hot and ff_hot, where the faulted detector has no balance. The clean-clone CI runs of this work, each `.ci/run` with an empty HOME on this machine with eight cores:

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

The jitter estimate and the duty seeds cost 3.0 to 3.9 CPU-minutes a corner in the run of 06ceee0, of which the ring's kick transient is about half, and the filter fault reads them back except the loop noise part, which the filter reaches. The spur part costs about 3 CPU-minutes in the run of 40a37d7 and as much again in the filter fault. The same benches cost 20 to 50 % more CPU time in the run of 698e754 than in that of f16740e (the loop bench 920 s against 735 s at tt, with the same steps), so the machine's load moves the total by up to about 30 CPU-minutes. The architecture gives the pump 4, blocks 6, loop 9 and the noise budget 3 CPU-minutes a corner. The pump meets it, and the blocks bench, the loop bench and the noise parts do not yet. The whole run of 06ceee0 cost 166.1 CPU-minutes, under the 180 that land within 120 minutes on a 2-core machine.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, on the PATH together with ngspice 45, Verilator, Icarus Verilog, Yosys and the ASAP7 kit in `$PDK_ROOT`. Its configuration is `signoff/txclk.toml`, which includes the specification's limits in `signoff/txclk.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While rows are still pending the verdict is SIGNOFF OPEN.

The configuration holds three faults, each a patch that signoff applies to a copy of the project and that says in its first lines that it is a deliberate test bug. A band search that keeps a bit on the wrong side of the count must fail logic_bench, the filter resistor left at its first-cut 10 kOhm must fail loop_bandwidth through the model, and the pump's UP dummy switch wired to the idle node must fail vctrl_leakage. The last two replace the specification's detector and trim faults, for the reasons in Oscillator plan changes (sections Detector fault and Trim fault).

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

Every target creates a Python environment in `build/venv` from `requirements.txt` and builds the model on first use.

| Target | What it runs |
|---|---|
| `make check` | the tests in `tests/`, the model build, `signoff run signoff/txclk.toml`, and the pending list |
| `make blocks` | the blocks bench and the pump bench at each corner of CORNER, which also write the model's parameters |
| `make loop` | the loop bench at each corner of CORNER: calibration in the model, the settling run and ten cycles on transistors |
| `make tuning` | the blocks bench at one corner, and its tuning-curve plot in `doc/` |
| `make noise` | the blocks bench at each corner of CORNER, with its jitter budget by source, and at tt the phase-noise plot `doc/phase_noise_tt.png` |
| `make wireload` | the blocks, pump and loop benches at every corner (or at CORNER) at wire_scale 1 and 2, and the table `doc/wireload.md` |
| `make isf-check` | the ring's ISF against a transient with a seeded noise current at CORNER, into `doc/isf_check.md` (about 15 CPU-minutes) |
| `make loop-full` | the whole loop on transistors for 250 reference cycles (hours of CPU) |
| `make loop-bringup` | the behavioural loop and each swap to transistors, as in `doc/bringup.md` |
| `make model` | the Verilator build of the model around the RTL |
| `make rtl-lint`, `make rtl-synth` | Verilator lint with -Wall and Yosys synthesis onto the ASAP7 cells |

The bias start-up run steps only band 7 to 8 by default. `TXCLK_BAND_STEPS=ends make blocks` adds the steps from band 0 to 1 at the low tap and from 14 to 15 at the high tap.

The logic bench's corner cases in `tests/cases/corners/` are written by `model/make_cases.py --from-run DIRECTORY` from the model parameters of a recorded blocks run at the five corners, and each case names its run. The results table of the sign-off run is written by `bench/results_table.py` from that run's `spec/values.csv`.

## Documents

| Document | Where |
|---|---|
| Oscillator plan changes, the changed plan and its reasons | `doc/plan_changes.md` |
| Design review, with the second review's cases | `doc/design_review.rst` |
| Supply pushing and jitter attempts | `doc/attempts/` |
| Design failures, each with its cause and fix | `doc/failures/` |
| Loop bring-up | `doc/bringup.md` |
| Tuning curves at tt | `doc/tuning_tt.png` |
| Phase noise by source at tt | `doc/phase_noise_tt.png` |
| ISF check against a seeded noise current | `doc/isf_check.md` |
| Figures and margins at doubled wire loads | `doc/wireload.md` |
| Control logic | `rtl/README.md` |
| Real-number model | `model/README.md` |
