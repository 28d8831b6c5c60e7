# Scaled force amplifier loses the disabled operating point

## Cause
With the chain scaled eightfold, vtoi's force amplifier was scaled with it (jitter attempt 2). The blocks bench's start-up run at tt then failed at its operating point, which is taken with the PLL disabled, and every node ended at NaN after gmin and source stepping. While vbn is off the amplifier's tail, its output and its mirror are held only by leakage, and the amplifier output sits near 0.26 V, where the driver is half on. The disabled replica sinks that current through Noff_isum.

Only the amplifier at its former size converged. Twice, four and eight times its size, the input pair alone widened, and a vbn detector that pulls the amplifier output low while vbn is off all failed, before and after the bias core's disabled state was fixed.

## Fix
No fix was found. The amplifier stays at its former size, which costs the chain 1.3 ps of the jitter that attempt 2 would have saved at tt. The same kind of failure hit the chain's own noise deck at tt when the pass reference of jitter attempt 3 was written in, so the chain's DC operating point is fragile at these sizes and every change to it needs the start-up run and the bias chain deck at every corner.

## Runs
The blocks bench through `signoff sim` at tt on commit b9e3828, and the disabled operating point cut from its start-up deck, run by hand at tt on copies of vtoi on the working tree before commit a20907f. Those copies are not in the repository.
