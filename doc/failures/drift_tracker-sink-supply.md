# Sink current follows the supply

## Cause
The sink's mirror had single devices. The vbn copy's drain sits one PMOS Vsg below vdd and the PMOS copy's drain at the sink diode's fixed level, so both Vds moved with vdd, and with vdrift riding on vdd the correction's net current moved by -1.2 to -2.8 uA per 1 % of supply, as much as band_dac's static current moves the other way (+0.8 to +2.8 uA). The plan asks for much less, so that supply_pushing stays met.

## Fix
The vbn copy, the PMOS diode and the PMOS copy are self-cascodes, four times the fins at the drain side, like band_dac's sinks. The correction now moves -0.11 to -0.42 uA per 1 % of supply. The self-cascoded vbn copy carries about 30 % less, so the sink grew from 2.5 to 3.5 times its diode to keep the range.

## Runs
`build/scratch/supply/supply_dc.py` and `build/scratch/dc/tracker_dc.py` at every corner, on the working tree of branch drift-tracker before commit 7487181.
