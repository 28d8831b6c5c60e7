# band_dac supply sensitivity from the first cascode bias

## Cause
The first sizing biased the NMOS cascode gate from one diode plus a 50 kOhm resistor fed by a 2-fin PMOS copy of the 4 uA bias. That PMOS sat at 0.17 V Vsd, so its current and the resistor drop followed vdd, and the unit mirrors ran at 0.15 to 0.18 V Vds where gds/Id is near 0.9 /V. The supply sensitivity at band 8 came out at 0.21 %/%, and the current at band 15 was 10 % low because nsum fell by 100 mV over the band range.

## Fix
The cascode gate now comes from two stacked 6-fin diodes, which depend on the bias current only through their logarithm. The NMOS cascode has 192 fins so it stays in weak inversion, the PMOS mirror runs at l=42n to raise its gate node, and the band switches have 8 fins per unit, which together hold the unit mirrors at about 0.23 V. The sensitivity at band 8 dropped to 0.05 %/% at tt and the top code is within 3 % of its target.

## Run
The supply step was a pair of DC operating points at band 8 with vdd at 0.99 and 1.01 times nominal at tt, with the bench vbn reference and isum load unchanged.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
