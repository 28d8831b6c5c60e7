# Zero point after the bias wait

## Cause
After pll_en the first tracker took 250 to 360 ns to bring vdrift within 0.1 uA of its zero point, past the sequencer's 256 ns bias wait. vdrift starts at vdd, because its capacitor is tied to vdd, and it came down only at the sink current over the capacitor. The sink gate's own filter capacitor of 100 pF, charged by the 64 uA of the sink mirror through the hold bypass, took about 200 ns more. A first precharge of vdrift from vmid while disabled was far too slow, because vmid comes from the force's string through about 250 kOhm, 25 us with 100 pF.

## Fix
A PMOS pulls vdrift down to about 0.2 V while the bias is off (its gate is the local enable from vbn), so that at start-up the source comes on hard and charges vdrift up to the zero point in a few ns. The drift capacitor is 100 pF. The sink filter's capacitor is 20 pF behind 1 MOhm (the note on sink mirror noise gives why its corner stays near 8 kHz), charged in hold by a mirror of 256 uA. vdrift is now within 1 uA of its zero point 93 to 165 ns and within 0.1 uA 117 to 215 ns after pll_en. In tracking the precharge device's gate sits at vdd, 0.3 V above vdrift, and its leakage is below the pA level. With the filter at 400 kOhm and 50 pF the zero point took 164 to 335 ns.

## Runs
Start-up transients from a supply ramp and a 3 us power-down (`build/scratch/tran/startup2.py`, `startup_report.py`) at every corner, on the working tree of branch drift-tracker before its first commit, and on commit 7487181 for the figures with the fix.
