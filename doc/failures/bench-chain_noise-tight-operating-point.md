# Chain noise part loses its noise runs' operating point at ff_cold

## Cause
The chain noise part runs its DC sweep and both `.noise` runs at reltol 1e-6, starting from a nodeset of a run at the default tolerances. On the rebuilt chain at ff_cold the DC sweep converged, but each `.noise` run's own operating point failed (gmin and source stepping, then "Transient op failed, timestep too small"), so the part found no noise plot and the blocks bench stopped at ff_cold in the clean-clone CI run of commit bc0ab8a. The same run's injection into vtail moved the ring by only +0.20 % at ff_cold, on the part's lower limit.

## Fix
The tight run takes reltol 1e-5, which gave the chain's gain within 3e-5 of the 1e-6 run at ff_cold and both noise runs, and the current into vtail is 16 uA, which moves the ring by +0.40 % at ff_cold, +0.63 % at tt and +1.1 % at ss_hot.

## Runs
The part's own deck from that CI run's ff_cold folder, run again by hand at three tolerances, then the part through a scratch driver at the CI run's N = 16 lock points at ff_cold, ss_hot and tt.
