# Breakpoint pauses read as ngspice errors

## Cause
Each `stop when time` pause prints a `doAnalyses:` line followed by "simulation interrupted". After a source-stepped operating point, the first pause carries the stale text of a Newton failure from the stepping ("Too many iterations without convergence"), although the run goes on correctly after `resume`. The common runner in `bench/common/spice_run.py` fails any log with a `doAnalyses:` line, so every chunked oscillator run was rejected.

## Fix
`bench/oscillator/oscillator.py` runs its decks through its own runner with the same checks, except that a `doAnalyses:` line is taken as a pause when the stop condition is reported on the line before and the interrupt notice follows it. A real failure is followed by "simulation(s) aborted" and still fails the bench.

## Runs
`bench/oscillator/oscillator.sp` with a chunked control block at tt, on the working tree before the oscillator bench was committed.
