# bias_gen pump loop stays off after en rises

## Cause
The first cut had no start-up for the loop that makes Ip, on the reasoning that with pgate at or below tap the matched PMOS pair always finds current. While en is low the ladder is off, so tap and pgate both sit at vdd. When en rises, tap falls to about 0.5 V but pgate is left floating above it, both PMOS devices on that node are reverse-biased and off, and Npsense never turns on.

## Fix
The start-up pull-down now has two NMOS devices in series, gated by vbn and vbn_pump, so the kick node stays high until both biases run. A second start-up device (Nnstart2) pulls pgate toward enb while the kick node is high, which starts the pump loop, and its source on enb keeps it off while the block is disabled.

## Run that showed it
The en-rising bench at tt (vdd at 0.70 V, en stepped from 0 to vdd at 20 ns through 1 kOhm) ended with Ip at 1.6 nA after 130 ns, while the vbn core settled in 2.5 ns. The vdd ramp bench and the DC operating point did not show it, because there pgate rises and falls together with tap. After the fix the same bench settles Ip to 1 % in 4.2 ns.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
