* replica bias
.subckt replica_bias isum en vtail vbp vdd vss

* tail reference
* The amplifier drives vtail directly. A resistor between its output and the tails put its thermal noise on every tail at once.
Nref isum vtail vss vss nmos_lvt l=42n nfin=1280 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ twice a ring tail, because its noise reaches every tail at once
Ccomp vtail vss {4p*cap_scale} $ dominant pole of the regulation loop, and holds vtail against the tails' kickback at twice the ring frequency

* drain reference one Vgs below vdd
* The reference drain must follow vdd as the ring's common source nodes do, so that the mirror ratio holds.
* The follower's fins and resistor set the share of a supply step that reaches it (0.83 to 0.88).
Nsense vdd vdd sense vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 fins at about 48 uA put sense 0.32 to 0.43 V above ground, with low noise
Rsense sense sense_off {8.75k*res_scale} $ sets the follower current with Nsense
Nsense_en sense_off en vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cuts the follower current when disabled, a few mV drop at 48 uA

* regulation amplifier
* The pair runs deep in weak inversion, at 0.04 to 0.09 uA a fin, because its inputs sit one follower Vgs below vdd
* and its Vsg must leave the tail 0.11 V or more at the cold corners, where the tail's Vdsat is 66 to 68 mV.
* Every device of the amplifier is split into equal instances, because mismatch is drawn per device whatever
* its fins. As single devices of the same fins, the tail carried 0.37 to 1.89 times its share over 20 seeds at
* ss_cold and left saturation at one of them.
Namp_isum_1 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ an eighth of the isum side, minimum length for the least Vsg
Namp_isum_2 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_3 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_4 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_5 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_6 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_7 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_isum_8 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_isum_1
Namp_sense_1 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Namp_isum_1
Namp_sense_2 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_3 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_4 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_5 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_6 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_7 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Namp_sense_8 vtail sense amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_sense_1
Nmirror_in_1 amp_mirror amp_mirror vss vss nmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of the mirror diode, long for gain
Nmirror_in_2 amp_mirror amp_mirror vss vss nmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nmirror_in_1
Nmirror_out_1 vtail amp_mirror vss vss nmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nmirror_in_1
Nmirror_out_2 vtail amp_mirror vss vss nmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nmirror_out_1
Namp_tail_1 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ an eighth of the tail, twice the bias diode's fins at 84 nm, which halves the current error from the Vsd it does not share with the diode
Namp_tail_2 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_3 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_4 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_5 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_6 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_7 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1
Namp_tail_8 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Namp_tail_1

* amplifier and follower bias
* The bias comes from a resistor, not from vtail, so that the amplifier is on before vtail is.
Nbias_diode_1 amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the diode that the tail copies, at the tail's density
Nbias_diode_2 amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_diode_1
Nbias_diode_3 amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_diode_1
Nbias_diode_4 amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_diode_1
Rbias amp_bias bias_off {16k*res_scale} $ about 30 uA, so that the tail's 60 uA at tt keeps the regulation loop's unity gain a tenth below its earlier value
Nbias_en bias_off en vss vss nmos_lvt l=21n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cuts the bias when disabled

* replica stage
* Written out device by device, equal to delay_cell, with the on side of the pair fully switched.
Nrep_pair_p vbp vdd rep_tail vss nmos_lvt l=21n nfin=1280 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Npair_p in delay_cell, gate at vdd
Nrep_pair_n high vss rep_tail vss nmos_lvt l=21n nfin=1280 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Npair_n in delay_cell, gate at vss
Nrep_tail rep_tail vtail vss vss nmos_lvt l=42n nfin=640 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ntail in delay_cell
Nrep_diode_n vbp vbp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ndiode_n in delay_cell
Nrep_bias_n vbp vbp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_n in delay_cell
Nrep_diode_p high high vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Ndiode_p in delay_cell
Nrep_bias_p high vbp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ as Nbias_p in delay_cell
Crep_load_n vbp vss {80f*cap_scale} $ as Cload_n in delay_cell
Crep_load_p high vss {80f*cap_scale} $ as Cload_p in delay_cell

* load bias
* The replica's low level is vbp itself, since a bias load whose gate sits at the low level is the symmetric-load condition. A follower in between added its own four devices' noise on every load gate.
Cvbp vbp vdd {4p*cap_scale} $ holds vbp against the load gates' kickback and ties it to vdd for a fast supply step

* power down
* While disabled, isum is sunk to vss so that the reference drain does not float up with its source.
* The sink is a PMOS on en, because an NMOS sink on en_b stopped the first transient step at 250 uA and above.
Nen_inv_n en_b en vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Nen_inv_p en_b en vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum inverter, en is static
Noff_tail vtail en_b vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds vtail and the reference gate at vss
Noff_isum vss en isum vdd pmos_lvt l=21n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds isum well below vdd while disabled, and sees a reverse Vgs when enabled

* wire loads
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_sense_off sense_off vss {wire_local*wire_scale*cap_scale}
Cw_amp_mirror amp_mirror vss {wire_local*wire_scale*cap_scale}
Cw_amp_tail amp_tail vss {wire_local*wire_scale*cap_scale}
Cw_amp_bias amp_bias vss {wire_local*wire_scale*cap_scale}
Cw_bias_off bias_off vss {wire_local*wire_scale*cap_scale}
Cw_high high vss {wire_local*wire_scale*cap_scale}
Cw_rep_tail rep_tail vss {wire_local*wire_scale*cap_scale}
Cw_en_b en_b vss {wire_local*wire_scale*cap_scale}
.ends
