# prog_div has no reliable DC operating point

## Cause
With clk low, every TSPC output stage has its pmos and its clocked nmos stack off, so q0 to q4 are held only by leakage and the next stage amplifies that undefined level. Newton iteration then diverges to NaN through gmin and source stepping, and ngspice aborts the transient before the first step. The first tt bench at 2 GHz, N = 8, showed it, and cut-down runs of the same deck converged with two cascaded flops and failed with three.

## Fix
Starting the bench with clk high drives the output stages at DC, and this converged at tt, ss_hot and ff_hot. At ss_cold and ff_cold the leakage is so low that the operating point failed even with clk high, so those runs start the transient with uic, and rst high flushes the flops within five clk cycles. A closed-loop deck should start from uic, or at least hold the prog_div clk high at time zero.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
