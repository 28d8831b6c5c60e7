# Replica bias stops the first transient step at high isum

## Cause
The first build of the power-down sank isum to vss through a 16-fin NMOS whose gate was en_b, the inverter output that also drives the pull-downs on the reference gate and on vtail. With the ring and replica fed by an ideal isum at tt, the operating point was found at every current, but the transient stopped at its first time point with "Timestep too small" on isum at 250, 300 and 350 uA, and at 350 uA with the ring's initial conditions the transient operating point failed as well. The same deck with the sink left out, with its gate tied to vss, or with its gate on a separate inverter ran at every current. A 1-fin sink on en_b, a larger inverter, more wire capacitance on en_b and the usual solver options (KLU, gear, reltol, abstol, chgtol, xmu, maxord) did not help. A current kick of 20 uA for 100 ps on isum, in the deck without the sink, decayed within 1 ns at 30 to 350 uA, so the regulation loop itself is stable, and the failure comes from the NMOS sink sharing en_b with the gate pull-down.

## Fix
The sink is a 16-fin, 21 nm PMOS from isum to vss with its gate on en. While en is low it holds isum near half of vdd, and while en is high its Vgs is reversed by 0.3 V or more. The ring and replica now run at every isum from 30 to 350 uA at tt.

## Runs
`bench/oscillator/ring_isum.sp` at tt, driven by `bench/oscillator/ring_isum.py` with the sink variants written into scratch copies of `spice/replica_bias.sp` on the working tree before the first commit of the rebuilt cells. The variant decks are not in the repository.
