* replica bias
.subckt replica_bias isum en vtail vbp vdd vss

* tail reference
Ndiode isum isum vss vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ shared diode of 64 fins at 42 nm, large because its flicker moves every tail at once
Rtail isum vtail {2k*res_scale} $ with Ctail a 160 MHz pole, far above the loop, that keeps ring kickback off the diode
Ctail vtail vss {0.5p*cap_scale} $ holds vtail against the tails' gate-drain kickback at twice the ring frequency

* replica stage
Xreplica vdd vss high low vtail vbp vdd vss delay_cell

* low level follower
Nin_p fold_a low amp_tail vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ PMOS pair works at a 0.25 to 0.40 V input in weak inversion, 16 fins keep its offset small
Nin_n vbp vbp amp_tail vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nin_p
Nload_a fold_a fold_a vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror load, 4 fins keep its gate capacitance off the dominant node
Nload_b vbp fold_a vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nload_a
Namp_tail amp_tail amp_bias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the bias diode 1:1, isum/16

* follower bias
Nbias_sink amp_bias vtail vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ takes isum/16 from vtail, so the follower speeds up with the band
Nbias_diode amp_bias amp_bias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode for the follower tail

* output decoupling
Cvbp vbp vdd {1p*cap_scale} $ ties vbp to vdd above the follower's bandwidth, so a fast supply step keeps the load gate drive

* power down
Nen_inv_n en_b en vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Nen_inv_p en_b en vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Noff vtail en_b vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls vtail to vss when disabled, 2 fins against the 2 kOhm of Rtail

* wire loads
Cw_high high vss {wire_local*wire_scale*cap_scale}
Cw_low low vss {wire_local*wire_scale*cap_scale}
Cw_fold_a fold_a vss {wire_local*wire_scale*cap_scale}
Cw_amp_tail amp_tail vss {wire_local*wire_scale*cap_scale}
Cw_amp_bias amp_bias vss {wire_local*wire_scale*cap_scale}
Cw_en_b en_b vss {wire_local*wire_scale*cap_scale}
.ends
