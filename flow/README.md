# Logic layout

The control logic, `txclk_ctrl` in `rtl/`, is placed and routed by the kit's stock OpenROAD-flow-scripts in `$FLOW_HOME` on the ASAP7 platform, with the low-threshold cells (names ending in `_L`). Nothing of the flow is copied into the project. `config.mk` and `constraint.sdc` in this folder are the design's own files in the form of the flow's designs, and `run_flow.py` runs the flow's Makefile on them. It then times the routed database one Liberty corner at a time with `bench/flow/flow_corner.tcl`, reads the reports with `bench/flow/flow_reports.py` and prints the figures that the specification's rows judge.

## Running the flow

You run the flow bench with the target below, which installs the Python environment first.

```
make flow
```

That runs `signoff sim signoff/txclk.toml flow --corner tt` and shows the bench's progress while it runs. The flow has no process corner of its own, so `tt` only names the run folder. Every file the run writes lies under `build/signoff/txclk.sim.flow/spec/flow/tt`, as listed below.

| Path | Contents |
|---|---|
| `orfs/` | the flow's WORK_HOME, with its logs, reports, results and objects |
| `flow.log` | the flow's whole output |
| `corner_slow.rpt`, `corner_fast.rpt`, `corner_typical.rpt` | the timing, area and power reports that the figures are read from |
| `command.log` | the bench's progress and figures |

The bench starts from an empty WORK_HOME, so every figure comes from the run itself. A failed flow step, a missing log or report section, or a number that cannot be read stops the bench with a message that names it and a non-zero exit.

`make flow-picture` writes `doc/flow_layout.png` from the flow's own routing image of the last run.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| ASAP7_USE_VT | LVT | the project's low-threshold devices |
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog through read_slang |
| CORNER | WC | synthesis at the slow corner, because the platform's default is the fast one |
| CORNERS | slow fast | setup and hold are repaired at both Liberty corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | the platform's WC and BC NLDM lists | the kit's SS (0.63 V, 100 °C) and FF (0.77 V, 0 °C) Liberty |
| HOLD_SLACK_MARGIN | 10 ps | leaves margin at the fast corner, where the register bus inputs are tightest |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | a small floorplan, 234 µm² of cells |
| SKIP_LAST_GASP | 1 | no last-gasp repair loops, to bound the CPU time |
| NUM_CORES | nproc, at most 2 | more router threads cost CPU time and gain little wall time on this block |

## Constraints

The SDC is in ps and fF. It sets the clocks, the derate, the port budgets and the crossings below.

| Item | Constraint |
|---|---|
| ref_clk | 4000 ps (250 MHz) |
| fb_clk | 1310 ps (763 MHz) |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| reg_addr, reg_wdata, reg_we, reg_re | input delay 1600 ps max and 0 min against ref_clk, driven by BUFx2 |
| reg_rdata | output delay 1600 ps max and 0 min against ref_clk |
| band, trim, n_sel, cal_en, cal_sel, pll_en, pfd_rst, div_rst, drift_hold, lock, fail | output delay 2000 ps max and 0 min against ref_clk |
| Outputs | 2 fF load each |
| Gray count bus into the sampler's first flops | at most 1310 ps from fb_clk, clock latency ignored, no hold check |
| Other crossings between ref_clk and fb_clk | false paths, each into a two-flop synchroniser |
| lock from the fb_clk domain | false path |
| rst_n | false path |

fb_clk is timed at 763 MHz, 1.1 times the fastest divided clock of the band plan, as Control logic, section Divided clock domain, requires of that domain. The same section asks the flow to hold the Gray bus to less than one fb_clk period of skew, which the maximum delay from launch does. The analog controls get half a reference period because the detector and divider resets that they release must settle well before the next rising edge. The minimum input delay of 0 against the ideal clock is pessimistic for a bus master on the same clock tree, and it makes the register bus inputs the design's hold-critical paths.

## Timing and power

After the flow's last step the bench opens the final database (`6_final.odb`) with the flow's OpenRCX parasitics (`6_final.spef`) in a new openroad session for each Liberty corner, reads the committed SDC and propagates the clocks. The flow's own reports mix its two corners in one session, so none of its timing figures is used. The slack figures are the worst of setup, recovery and path-delay checks (setup) and of hold and removal checks (hold) at each corner, and `setup_slack_ns` and `hold_slack_ns` are the worse of the slow and fast values.

Power is read at the typical Liberty (TT, 0.7 V, 25 °C) with fb_clk at 250 MHz, the rate of a locked loop, and a stated switching activity of 0.1 transitions per clock period with a duty of 0.5 at every input, propagated through the logic. Route violations are the final count of the detailed router.

## Results

The figures below are of the routed layout, from `make flow` at commit c20dd06 (flow bench), on a machine with eight cores shared with other work. An earlier run on the files of commit 3da372a, whose constraints differ only in comments, gave every figure the same.

| Figure | Slow (SS) | Fast (FF) | Typical (TT) | Limit |
|---|---|---|---|---|
| Worst setup slack | 0.880 ns | 1.080 ns |  | at least 0 |
| Worst hold slack | 0.034 ns | 0.015 ns |  | at least 0 |
| Detailed-route violations | 0 |  |  | at most 0 |
| Logic power at 250 MHz |  |  | 0.214 mW | at most 20 mW |
| Cells, fill and tap cells excluded |  |  | 1826 |  |
| Cell area, tap cells included |  |  | 234 µm² (46 % of the core) |  |
| CPU time of the bench (user and system, every child) | 481.6 s |  |  |  |

The worst setup path is the fb_clk domain's 9-bit increment (binary[0] to binary[8]). The Gray bus has 1.19 ns of slack to its 1.31 ns bound at the slow corner. The worst hold path is the sampler's second stage at the slow corner (gray_meta to gray_sampled) and the register bus input reg_wdata[0] into registers.start at the fast corner. The run of 3da372a took 620.5 s of CPU time for the same steps, so the machine's load moves the figure by about a quarter. The flow bench at commit d7e6286, which adds the drift_hold output, gave 0.882 ns (slow) and 1.080 ns (fast) of setup slack, 0.033 ns and 0.014 ns of hold slack, no route violations, 0.209 mW, 1832 cells and 235 µm² in 439.9 s of CPU time. drift_hold has 1.78 ns of setup slack to its output budget at the slow corner. Detailed routing takes about 6 of those 10 minutes and global routing about 1, much of both in pin access.

## Hold repair fault

`tests/faults/flow_hold_repair.patch` leaves the flow at its stock repair of the synthesis corner alone. It removes CORNERS, the two Liberty lists and HOLD_SLACK_MARGIN, so hold is repaired at the slow corner only and to zero slack there.

The logic has no path whose hold the slow corner's repair misses by much. Only the register bus inputs are hold-critical (75 ps short at the slow corner before repair), and after a repair at the slow corner they are tightest at the fast corner. In a manual run of the flow with only CORNERS = slow and the 10 ps margin kept, the fast corner was left with 3.0 ps of hold slack and no violation, so that slip would not be caught. The fault is therefore aimed at those register bus paths with the margin removed too. signoff's faults check, run on a configuration that held only the flow bench and this fault at commit 32d66c5, caught it by logic_hold_slack: the faulted flow gave -5.8 ps of hold slack at the fast corner and 7.0 ps at the slow corner (490 s of CPU time), against 14.8 ps and 34.2 ps without the fault. The check cost 18.6 CPU-minutes, because it runs the flow bench on the faulted copy and again on a clean one.

## What is not run

The flow's `make lvs` fails as installed, so it is not run, and the GDS gets no DRC beyond the detailed router's own checks. No database, GDS, DEF or SPEF is committed.
