# Oscillator points stop with time step too small

## Cause
The oscillator deck stopped some points with "Timestep too small" and the flagged node was pll_en or a band bit, as in the whole-loop runs. A dump of the last accepted points showed the divider buffer's output falling from 0.71 V to 0.21 V within one step, after several steps of trapezoidal ringing of a few mV on the same node. That buffer is sized for 20 fF, and in the oscillator deck it drives only the 0.25 fF that div2_tspc's clock pin takes per edge and a 1 fF wire, so its edges are far shorter than a step of a fiftieth of the ring period. With the present blocks at tt, steps of 5 ps failed and 4 ps and 3 ps ran. With the ring of the changed plan at ff_cold, 11 of 18 points failed at 3 ps, none failed at 2 ps, and none failed at 3 ps with the buffer output loaded by 5 fF. Gear integration, `xmu`, tighter `reltol` and `trtol=1` each helped one case and broke another. The `stop when` breakpoints that the deck uses to count crossings hide the message, so a failed point shows only as missing crossings.

## Fix
The oscillator bench steps at the smaller of a fiftieth of the period and 3 ps, with `trtol=3`, and reruns a point that has not counted its crossings once at half the step, together with the other supply points of its pushing measurement. A divider buffer sized for its own load would let the bench step at a fiftieth of the period, and is left to that block. The cap was later raised to 3.5 ps to save CPU time. With a 4 ps cap no point stopped on its step at ss_cold or ff_cold, but one supply pushing entry at ff_cold (band 6, high tap) moved by 0.0103 %/% against the 3 ps run, which is more than the 0.01 %/% that a bench change may move it.

## Runs
Scratch decks on the blocks of commit 1d769ee at tt, ss_cold and ff_cold, described in the first supply pushing attempt's record. They are not in the repository. The 4 ps runs at ss_cold and ff_cold are the oscillator points of commit c84a6d0's code with the cap set to 4 ps, run by a scratch driver, and they are compared with the 3 ps points of the blocks bench on commit 148d4cd at the same corners.
