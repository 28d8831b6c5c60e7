# Control logic

The control logic calibrates and watches the loop. It is synthesisable SystemVerilog in this folder, one module a file, with `txclk_ctrl` as the top. Everything except the feedback counter and the watchdog's counter runs on the rising edge of the 250 MHz reference. The divided clock is counted in its own domain by a 9-bit Gray counter, and the reference samples that count on its falling edge, half a period away from the edge at which a locked fb_clk rises. A locked loop therefore counts exactly 64 in every 64-cycle window. The reference domain sums the difference of successive samples, so a 256-cycle window can count beyond the Gray counter's 512 states.

## Ports

| Port | Direction | Use |
|---|---|---|
| ref_clk | in | Reference clock, 250 MHz |
| rst_n | in | Asynchronous reset, released on the second edge of each clock |
| fb_clk | in | Divided clock |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re | in | Register bus, sampled on the rising reference edge |
| reg_rdata[7:0] | out | Read data, registered |
| band[3:0], trim[3:0], n_sel[1:0] | out | Band, pump current and divider codes |
| cal_en, cal_sel[1:0] | out | vctrl force and tap (cal_sel 00 low, 01 middle, 10 high) |
| pll_en | out | Bias enable, high when enabled |
| pfd_rst | out | Detector reset, high while held |
| div_rst | out | Divider reset, high while the divider output is held low |
| drift_hold | out | Drift tracker hold, high until the first lock after a calibration |
| lock, fail | out | Status, also in STATUS |

A write takes effect on the rising edge at which reg_we is high. A read returns the register on reg_rdata from the rising edge at which reg_re is high, and reg_rdata holds it until the next read. Every analog control output comes from a flop, so none of them glitches.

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

Other addresses read 0. A calibration result overwrites BAND and TRIM when it is found, and a failed calibration leaves them unchanged. drift_on is high while drift_hold is low, that is while the drift tracker runs.

## Calibration

After reset the logic is idle with the bias off, the divider and detector in reset and the force off. Nothing starts until you write CTRL with start set. Write start at least 20 us after vdd has reached its operating range. vmid's filter on the force string holds every force tap low for several microseconds after the supply rises, and a calibration started earlier counts at low taps, picks a faster band and locks near the bottom of the control window. The start takes n_sel from the same write, and a later write to n_sel takes effect only at the next start. The sequencer then steps through the phases below.

| Phase | Length in reference cycles | Outputs |
|---|---|---|
| Bias wait | 64 | pll_en high, divider and detector in reset, middle tap forced |
| Band search | 4 to 5 windows of 8 + 64 | divider running, middle tap forced |
| Gain count at the low tap | 16 + 256 | low tap forced |
| Gain count at the high tap | 16 + 256 | high tap forced |
| Middle tap and divider pulse | 16 + 1 | middle tap forced, div_rst high for the last cycle |
| Tracking | until the next start | force off, detector released |

The band search sets one bit at a time from the MSB and keeps it while its window counts at most 64. If every bit drops, band 0 is counted in a separate window. Because every trial after the last dropped one was kept, that dropped trial is the next band up, and its count is compared with the kept band's count. The band nearer 64 is kept. At band 15 there is no next band.

The gain counts give Δ, the high tap count minus the low tap count, and trim comes from the table in `txclk_trim_table.sv`. If the target lies in the outer fifth of the window, that is when (256 - low count) / Δ is below 0.2 or above 0.8, the next band toward it is taken and both gain counts are repeated once. fail is set when band 15 counts under 256 at the high tap or band 0 counts over 256 at the low tap. The logic then keeps the detector in reset and tries no lock until the next start.

At the end, div_rst is high for one cycle with the middle tap forced, and div_rst, cal_en and pfd_rst all fall on the next reference edge.

## Lock and loss of lock

In tracking the logic counts 64-cycle windows back to back. lock is set after six windows of exactly 64 in a row, and any window that is not 64 clears it and sets loss_of_lock. A ring off frequency by e loses a count every 1/(64 e) windows, so only a ring within 0.26 % can count six 64s in a row, and a ring held 0.3 % off never sets lock.

A watchdog in the fb_clk domain clears lock and sets ref_lost when 16 fb_clk cycles pass without a change of a beacon that the reference toggles every fourth cycle. lock is gated by a flop of the watchdog in the fb_clk domain, which lets it fall while the reference is stopped. With auto_recal set, a loss of lock or a lost reference while locked starts a new calibration with the n_sel in use. A lost reference during calibration always restarts the calibration, because its counts are spoilt.

## Drift tracker release

drift_hold holds the analog drift tracker at its zero point. It is high out of reset, through the whole calibration and through acquisition, and it falls on the reference edge after lock first rises in tracking. Manual mode works the same way, so the tracker is released at the first lock after the start. The tracker therefore never integrates the transient from the middle tap to the lock voltage, which is up to 48 mV and a phase error of hundreds of picoseconds.

Once released, drift_hold stays low as long as the logic is tracking, through a loss of lock and a lost reference alike. Resetting the tracker there would step the frequency just when the loop is disturbed. drift_hold rises with cal_en at the next start, auto_recal's restart included, and it stays high through a failed calibration and whenever pll_en is low.

## Divided clock domain

The fb_clk domain holds the Gray counter, the watchdog's quiet counter, the beacon and acknowledge synchronisers and the fb_clk reset synchroniser. It must work at 763 MHz, which is 1.1 times the fastest divided clock of the band plan (693 MHz, N = 12 with a manual BAND of 15 at the high tap at ff_hot). With the plan's figures calibration never tries band 15 at N = 12, so that rate arises in manual mode only. At 763 MHz a beacon change reaches the watchdog within 13 fb_clk cycles against its limit of 16. Only a divided clock above 1 GHz, 16 cycles within one 16 ns beacon level, could raise a false ref_lost. A 256-cycle window counts up to 782 there, well inside the 10-bit window count.

Note that the reference samples the Gray bus at any moment, so its bits must reach the sampler's first flops with a skew of less than one fb_clk period (1.31 ns at 763 MHz). The flow must hold the bus to that as a datapath-only maximum delay.

## Manual mode

With manual set at start, the sequencer takes band and trim from BAND and TRIM, skips the search and the gain counts, and goes from the bias wait to the middle tap and the divider pulse.

## Trim table

`gen_trim_table.py` writes `txclk_trim_table.sv`. It holds the pump current law, Icp = 1.5 µA × (trim + 4) at 0.7 V, and the loop target, a 3.7 MHz crossover with the 8.2 kΩ filter resistor from 256-cycle counts over 0.29 to 0.64 of vdd. For each Δ it picks the code whose current is nearest the target, which gives trim + 4 = round(474.2 / Δ) clamped to 0 to 15. Δ = 0 gives 15, and the sequencer clamps Δ into 0 to 255 before the table. Δ of 25 or less gives code 15 and Δ of 106 or more code 0. The target sits below the 4.4 MHz of the loop alone, because the drift tracker's correction moves the oscillator gain with the codes held, by about 1.3 times when the die warms from a cold calibration and to about 0.65 when it cools from a hot one, and the bandwidth must stay within 3 to 8 MHz at both ends. You change the law in `pump_current_a` and regenerate the table:

```
make rtl-table
```

## Checks

| Command | What it checks |
|---|---|
| `make rtl-lint` | `verilator --lint-only -Wall` on every module |
| `make rtl-synth` | Yosys with read_slang onto the ASAP7 low-threshold cells at the slow Liberty corner, with no latch allowed, and prints the cell count |
| `make flow` | the stock OpenROAD flow to detailed routing, timed at the slow and fast Liberty corners, as described in Logic layout (`flow/README.md`) |
| `make test` | the RTL unit tests in Icarus and the reset test, among the project's other tests |

The reset test is `reset_unknowns()` in `bench/logic/logic_reset.py`. It runs `tests/rtl/txclk_reset_tb.sv` with fb_clk running and with it stopped, and counts the unknown output bits after rst_n has been asserted and released. It fails on a compile error, a crash or a missing output.

The calibration testbench drives fb_clk from a ring on the law of the rebuilt bias chain, isum = (2 + band) × I_u + G × vctrl, with the frequency at 4.07 GHz × (isum / 2.6 mA)^0.783 in the tests. That is 0.4 % below the fit of the tt tuning table, where every count of the search reads one band at each N. At I_u = 221.6 µA and G = 2.4 mA/V it picks bands 2, 4, 6 and 8 for N = 12 to 18 with trims of 4 to 10 (`tests/test_rtl_calibration.py`). A ring with a third of that gain (0.8 mA/V) shows the gain re-count. The blocks bench's own calibration at tt picks bands 3, 4, 6 and 8 with trims 5, 7, 9 and 11 (clean-clone CI run of commit 33453d1).

The band-search fault in `tests/faults/band_search_side.patch` keeps a bit when its window counts more than 64. Applied to a copy with `patch -p1`, it fails all 11 of the calibration unit tests.

## Results

These figures come from the RTL and testbenches, in Icarus for the simulations and in Yosys 0.69 for synthesis, at commit e392e41 unless the row names another. They are not from the model or from transistors.

| Figure | Value | Run |
|---|---|---|
| Cells after synthesis | 1328, of which 230 flip-flops | `make rtl-synth`, commit d7e6286 |
| Cell area | 193.0 µm² | `make rtl-synth`, commit d7e6286 |
| Unknown output bits after reset | 0 | `reset_unknowns()`, commit d7e6286 |
| Start to end of calibration, band 8 at N = 16 | 926 reference cycles (3.7 µs) | calibration testbench, unit-law ring |
| Start to end of calibration with band 0 counted on its own | 1000 reference cycles (4.0 µs) | calibration testbench, unit-law ring at 5.75 GHz, N = 12 |
| Start to end of calibration with one gain re-count | 1473 reference cycles (5.9 µs) | calibration testbench, a quarter of the tuning at N = 12 |
| Lock drop after the reference stops | 60 to 74 ns | lock testbench, watchdog scenario at both beacon phases and both clock phases |
| drift_hold's fall after lock's rise | 1 reference cycle (4 ns), after a start, a new start and auto_recal's restart | lock testbench, drift_hold scenario, commit d7e6286 |
| Longest run of windows of 64 with fb_clk 0.3 % slow | 5, no lock in 200 windows | lock testbench, slow_ring scenario |
| Largest quiet count of the watchdog at 763 MHz | 12 fb_clk cycles (alarm at 16) | lock testbench, watchdog_quiet scenario |
