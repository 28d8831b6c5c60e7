# Static band current follows the supply

## Cause
The first band_dac of the rebuilt chain took its unit reference from a single NMOS copy of vbn that sank the current of a PMOS reference diode. That sink's drain sits one PMOS Vsg below vdd and moves with it, so its current followed the supply, and the units, at about 4 uA per fin, had too little Vsd left above isum at 0.665 V to be saturated. The blocks bench at tt measured supply_pushing at 0.309 %/% (band 15, low tap) against the specification's 0.25 %/%, and the review of the changed plan worked the same case to 0.31 to 0.75 %/% over the corners. vtoi's pass device added the opposite sign at the high tap, because its drain sat at vctrl and its Vsd followed vdd.

## Fix
- The reference sinks are self-cascodes, devices on the same gate with four times the fins in each upper one, so their current no longer follows their drain.
- The units run at about 2.8 uA per fin (a Vdsat near 0.1 V) with their band switches in their sources, 176 fins a unit.
- vtoi's pass device drain is held a fraction of vdd below vdd by an amplifier and a cascode, from a divider, so the pass device's Vsd does not follow vdd.

The oscillator's pushing at bands 0, 8 and 15 and the three taps then came out at most 0.14 %/% at tt, 0.23 %/% at ss_cold, 0.18 %/% at ss_hot, 0.11 %/% at ff_cold and 0.16 %/% at ff_hot.

The clean-clone CI run of commit bc0ab8a then measured 0.277 %/% at ss_hot, band 0 and the high tap, where G x vctrl carries most of isum, and 0.231 %/% at ss_cold, band 15. At ss_hot and the high tap the pass device carried 1.35 uA per fin at 0.135 V of Vsd, so it was nearly in triode, and its drain, held at a fixed fraction of vdd, still moved by a quarter of a supply step. The copy, with its drain at isum, lost 0.61 % of its current per 1 % of supply. The pass device and the copy now run at 0.6 uA per fin, the copy has a cascode on the pass cascode's gate so that its drain sits where the pass device's does, and the drop is 0.25 vdd. The static sinks are three-high self-cascodes, which took the reference current's sensitivity from 0.086 to 0.039 % per 1 % at ss_cold. The oscillator points at bands 0, 8 and 15 then gave at most 0.220 %/% at ss_cold, 0.165 %/% at ss_hot, 0.122 %/% at tt, 0.094 %/% at ff_cold and 0.088 %/% at ff_hot.

## Runs
The blocks bench at tt (`signoff sim signoff/txclk.toml blocks --corner tt`) on the first cells, and the oscillator bench's points at bands 0, 8 and 15 at each corner's header through a scratch driver that imports `bench/oscillator/oscillator.py`, on the cells with the fix.

The second fix: the blocks bench's pushing in that CI run, and the same scratch points on the fixed cells at the five corners.
