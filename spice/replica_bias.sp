* replica bias
.subckt replica_bias isum en vtail vbp vdd vss

* tail reference
Nref isum ref_gate vss vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ shared device, large because its flicker moves every tail at once
Ccomp ref_gate vss {0.5p*cap_scale} $ dominant pole of the regulation loop
Rtail ref_gate vtail {2k*res_scale} $ with Ctail a 160 MHz pole that keeps ring kickback off the reference gate
Ctail vtail vss {0.5p*cap_scale} $ holds vtail against the tails' gate-drain kickback at twice the ring frequency

* drain reference one Vgs below vdd
* The reference drain must follow vdd as the ring's common source nodes do, so that the mirror ratio holds.
* The follower's fins and resistor set the share of a supply step that reaches it (0.83 to 0.88).
Nsense vdd vdd sense vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins at about 6 uA put sense 0.32 to 0.43 V above ground
Rsense sense sense_off {70k*res_scale} $ sets the follower current with Nsense
Nsense_en sense_off en vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cuts the follower current when disabled, a few mV drop at 6 uA

* regulation amplifier
Namp_isum amp_mirror isum amp_tail vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ PMOS pair for a 0.32 to 0.43 V input, dense enough to leave drain headroom at 0.665 V
Namp_sense ref_gate sense amp_tail vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Namp_isum
Nmirror_in amp_mirror amp_mirror vss vss nmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long mirror for gain
Nmirror_out ref_gate amp_mirror vss vss nmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nmirror_in
Namp_tail amp_tail amp_bias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copy of the bias diode

* amplifier and follower bias
* The bias comes from a resistor, not from vtail, so that the amplifier and the vbp follower are on before vtail is.
Nbias_diode amp_bias amp_bias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode that both tails copy
Rbias amp_bias bias_off {10k*res_scale} $ 24 to 44 uA over the corners, enough to start within 200 ns
Nbias_en bias_off en vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cuts the bias when disabled

* replica stage
* Written out device by device, equal to delay_cell, with the on side of the pair fully switched.
Nrep_pair_p low vdd rep_tail vss nmos_lvt l=21n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Npair_p in delay_cell, gate at vdd
Nrep_pair_n high vss rep_tail vss nmos_lvt l=21n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Npair_n in delay_cell, gate at vss
Nrep_tail rep_tail vtail vss vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ntail in delay_cell
Nrep_diode_n low low vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ndiode_n in delay_cell
Nrep_bias_n low vbp vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_n in delay_cell
Nrep_diode_p high high vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ndiode_p in delay_cell
Nrep_bias_p high vbp vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_p in delay_cell
Crep_load_n low vss {20f*cap_scale} $ as Cload_n in delay_cell
Crep_load_p high vss {20f*cap_scale} $ as Cload_p in delay_cell

* low level follower
Nfollow_low follow_mirror low follow_tail vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ PMOS pair for the replica's low level, 16 fins keep its offset small
Nfollow_vbp vbp vbp follow_tail vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nfollow_low, output tied back as a unity-gain follower
Nfollow_in follow_mirror follow_mirror vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror load, 4 fins keep its gate capacitance off the output
Nfollow_out vbp follow_mirror vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nfollow_in
Nfollow_tail follow_tail amp_bias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copy of the bias diode
Cvbp vbp vdd {1p*cap_scale} $ ties vbp to vdd above the follower's bandwidth, so a fast supply step keeps the load gate drive

* power down
* While disabled, isum is sunk to vss so that the reference drain does not float up with its source.
* The sink is a PMOS on en, because an NMOS sink on en_b stopped the first transient step at 250 uA and above.
Nen_inv_n en_b en vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Nen_inv_p en_b en vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Noff_gate ref_gate en_b vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds the reference gate at vss
Noff_tail vtail en_b vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls vtail to vss, 2 fins against the 2 kOhm of Rtail
Noff_isum vss en isum vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds isum well below vdd while disabled, and sees a reverse Vgs when enabled

* wire loads
Cw_ref_gate ref_gate vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_sense_off sense_off vss {wire_local*wire_scale*cap_scale}
Cw_amp_mirror amp_mirror vss {wire_local*wire_scale*cap_scale}
Cw_amp_tail amp_tail vss {wire_local*wire_scale*cap_scale}
Cw_amp_bias amp_bias vss {wire_local*wire_scale*cap_scale}
Cw_bias_off bias_off vss {wire_local*wire_scale*cap_scale}
Cw_low low vss {wire_local*wire_scale*cap_scale}
Cw_high high vss {wire_local*wire_scale*cap_scale}
Cw_rep_tail rep_tail vss {wire_local*wire_scale*cap_scale}
Cw_follow_mirror follow_mirror vss {wire_local*wire_scale*cap_scale}
Cw_follow_tail follow_tail vss {wire_local*wire_scale*cap_scale}
Cw_en_b en_b vss {wire_local*wire_scale*cap_scale}
.ends
