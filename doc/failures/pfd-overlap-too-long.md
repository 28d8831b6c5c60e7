# First reset path gave a 90 ps overlap

## Cause
The first cut passed the AND output through two extra 1-fin inverters before the reset driver, and the 1-fin NMOS stack of the AND was slow into the 5-fin driver. The pfd transient bench at tt with aligned 250 MHz inputs measured a 90 ps overlap, almost twice the 50 ps aim.

## Fix
The two delay inverters were removed and the NMOS stack of the AND was widened to 2 fins. The same bench then measured 54 ps at tt, 40 ps at ff_cold and 78 ps at ss_hot, with no dead zone down to a 1 ps error at any corner.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
