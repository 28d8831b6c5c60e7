# Detector's overlap ends while the pump branches still settle

## Cause
The detector's AND drove the reset driver directly, so the overlap was as short as the reset path allowed (40 to 96 ps over the corners and wire loads). Each pump branch overshoots to about twice its current as it switches on, and the overlap ended while it was still settling: the charge near balance was 1.09 to 1.17 times Icp, and at ss_cold with doubled wire loads the UP branch stayed within 10 % of its rest current for only 10.5 ps. dead_zone held at every corner (0.17 to 0.25 ps), so no row showed it.

## Fix
Two inverters between the AND and the reset driver, sized for close to the least delay that two inverters give, since the path without them held 10 ps within 10 % by 0.5 ps. Both branches now stay within 10 % for 20 to 55 ps, and the charge near balance is 0.98 to 1.07 times Icp. The pump bench prints the pulse widths and the time on of each branch beside dead_zone.

## Runs
The pump bench at the five corners at wire_scale 1 and 2 (`signoff sim signoff/txclk.toml pump --corner CORNER`, with `--at wire_scale=2`) at commit 622df4b, before the stage, and at 4220b93, with it. The stage is in `spice/pfd.sp` from 4220b93.
