# Pump UP current too high with trim bits off

## Cause
The first netlist let each DN position and its NMOS copy share one trim switch, so their source resistors met at a common node. With the bit off that node floated, and the two positions in series formed a path from the copy drain to the DN drain, which added current to the copy and so to UP. The first DC sweep at tt showed I_up at 10.1 uA against I_dn at 5.9 uA at trim 0 and 27 % mismatch at trim 7, while trim 15, with every switch on, matched to 0.3 %.

## Fix
The DN positions and the copy positions now have separate trim switches (8 fins per unit weight each), which costs four devices. The same sweep then gave UP/DN mismatch under 0.1 % at trims 0, 7 and 15 across the control window.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.
