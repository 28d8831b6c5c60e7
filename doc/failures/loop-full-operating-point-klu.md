# Whole loop finds no operating point with KLU at ss_cold

## Cause
With the changed ring and bias chain, the whole loop on transistors (the in-lock run's deck) has no operating point at ss_cold with KLU. Dynamic and true gmin stepping, source stepping and the transient operating point all fail, with singular-matrix warnings on a prog_div node, a pump dummy switch node and a ring node. The same deck on the cells as drawn fails the same way, so the merged netlist is not the cause. The default solver finds the operating point and runs the 7 ns open-loop run.

## Fix
The loop bench reruns a whole-loop run with the default solver when KLU reports no operating point. KLU stays first, because it carried the whole loop's transient through the divider clock's edges where the default solver once collapsed its step, and the divider buffer's edges are now slower.

## Runs
Loop bench at ss_cold, commit aaae160: open_loop_full stopped, "The operating point could not be simulated successfully". Its deck with the cells as drawn and KLU failed the same way, and with the default solver it ran the whole 7 ns (1771 time points). On commit dd772d9, whose merged cells also join band_dac's parallel unit copies, KLU found the operating point at ss_cold and the default solver was not needed, so the rerun stands only as a guard.
