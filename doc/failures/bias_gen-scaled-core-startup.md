# Scaled bias core does not start, and its disabled operating point fails

## Cause
With the vbn core at eight times its former current (jitter attempt 1), the start-up pull-down Nnstart1 was widened with the core's mirror to 16 fins. Its current flows into enb, and the 1-fin enable inverter could not sink it, so enb rose and the 16-fin clamp Nnoff1 held vbn at 35 mV. In the start-up run of the blocks bench at tt the ring gave no edge in 210 ns, while vbn stayed at 35 mV and the mirror node at 0.48 V.

Widening the inverter's NMOS to 8 fins started the core, but then the start-up run's operating point with the PLL disabled failed (gmin stepping, true gmin stepping and source stepping all ended at NaN). While disabled, the core's mirror node is held only by leakage, since every device on it is off. Narrowing Nncascode2 to 3200 fins let that point converge but moved vbn from 0.2814 V to 0.2698 V at tt, which would move I_f and the tuning. Leaving Nnstart1 and Nnoff1 at 2 fins let it converge because the clamp could no longer turn the scaled core off, so the disabled block kept its current.

## Fix
The enable inverter's NMOS is 8 fins, so enb stays low while Nnstart1 (16 fins) pulls the mirror down. A 4-fin PMOS on en (Npoff) holds the mirror at vdd while the block is disabled, so the disabled core has no node that floats. With both, the disabled operating point converges, vbn starts within 3 to 5 ns of en as before (0.2813 V at 5 ns, against 0.2814 V for the former core), and the blocks bench at tt gives a bias start-up of 70.13 ns and a band step of 4.95 ns.

## Runs
The blocks bench through `signoff sim` at tt on commits a20907f (stuck core) and dec9137 (fixed). The start-up transient and the disabled operating point were also run by hand on copies of the bench's start-up deck at tt, with more nodes saved, on the working tree before commit dec9137. Those decks are not in the repository.
