# Divider's first edge comes late after an asynchronous release

## Cause
div_rst falls at any time against half. A release late in half's low phase leaves prog_div's input stage, a six-high PMOS stack in the all-zero state, part charged at the next rising edge, so the first feedback edge came 12 ps late at ss_cold and 34 ps late at ff_cold at N = 14 with doubled wire loads, and 118.5 ps late at ss_cold at N = 16 for one of 20 release phases swept. At ss_cold the chain delay lies 1.3 ps under one clock period, so the divider bench, which counted clock edges between output edges, read that first period as 13 clocks and `make wireload` at 06ceee0 reported a wrong period at ss_cold and ff_cold.

## Fix
prog_div retimes div_rst to half with a TSPC flop, so the count starts a fixed rising edge of half after the release and the input stage always gets a full low half period to charge. The output stays gated by div_rst itself. The bench counts each period between the clock edges that caused its two output edges, releases each N at eight phases over a period of half, and fails when the first edge comes more than 3 ps late against the later ones (divider_first_edge_ps, 0.05 to 0.42 ps with the flop).

## Runs
The blocks bench's divider part at ss_cold and ff_cold with `--at wire_scale=2` at commit 09af3fd (the wrong count), with the causal count at 9df8a44, and with the flop and the release sweep at the five corners at wire_scale 2 and at ss_cold at wire_scale 1 (`signoff sim signoff/txclk.toml blocks --corner CORNER --at wire_scale=2`) at aca9ede to 8540cdb. The release sweep over 20 and 24 phases was a script outside the repository.
