# Tracker's sink conducts with pll_en low

## Cause
With pll_en low the sink's reference collapses, but nothing held the sink's gate down. In the review's operating point at ff_hot (commit c148df0) it sat at 0.18 V, near out, and the sink drew 172 uA out of isum while the tracker's own supply took 6.9 uA. The current comes from the bias chain's supply, so the tracker's power figure does not show it.

## Fix
An NMOS of 2 fins with its gate on en_b pulls the sink's diode node to vss while disabled. It sits on that low-impedance node rather than behind the sink's 4 MOhm filter, so its leakage in tracking moves the net correction by 0.02 uA at ff_hot. With isum held at 0.4 V and pll_en low, the sink's gate then sits at 11 mV at ff_hot (75 mV before the fix in the same deck) and the sink takes 0.09 uA (0.61 uA before). That deck did not reproduce the review's 0.18 V and 172 uA, whose deck held isum through the whole bias chain.

## Runs
`off_ff_hot.sp` under `build/scratch/` of the review's clone (operating point with pll_en low, whole bias chain) at ff_hot, on commit c148df0, and the design's disabled operating points at ff_hot before and after the fix (commits 1601dd6 and 89df344). No bench prints the disabled current.
