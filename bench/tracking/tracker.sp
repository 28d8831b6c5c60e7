* drift tracker on its bias chain
* vdrift and isum are each held through a resistor that the control block sets, 1 kOhm and 10 mOhm to force the
* node and read its current, 1e15 Ohm to leave it free. Vtracker_isum and Vvtoi_isum read the tracker's and vtoi's
* currents into isum.
.param vctl={0.465*vdd} hold_level=1 hold_fall=1 hold_edge=50p band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0
.param vdrift_force={0.5*vdd} rdrift=1e15 visum_hold={0.5*vdd} risum=1e15

* supply
Vdd vdd 0 {vdd}

* controls as from logic cells, tracking with the force off
Vpll_en_src pll_en_src 0 {vdd}
Rpll_en pll_en_src pll_en 1k
Vcal_en_src cal_en_src 0 0
Rcal_en cal_en_src cal_en 1k
Vcal_sel0_src cal_sel0_src 0 {vdd}
Rcal_sel0 cal_sel0_src cal_sel0 1k
Vcal_sel1_src cal_sel1_src 0 0
Rcal_sel1 cal_sel1_src cal_sel1 1k
Vband0_src band0_src 0 {band_bit0*vdd}
Rband0 band0_src band0 1k
Vband1_src band1_src 0 {band_bit1*vdd}
Rband1 band1_src band1 1k
Vband2_src band2_src 0 {band_bit2*vdd}
Rband2 band2_src band2 1k
Vband3_src band3_src 0 {band_bit3*vdd}
Rband3 band3_src band3 1k

* drift_hold, falling at hold_fall in a transient
Vhold_src hold_src 0 pwl(0 {hold_level*vdd} {hold_fall} {hold_level*vdd} {hold_fall+hold_edge} 0)
Rhold hold_src hold 1k

* control voltage, held as by the filter
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* forced vdrift and held isum
Vdrift_src vdrift_src 0 {vdrift_force}
Rdrift vdrift_src vdrift {rdrift}
Visum_src isum_src 0 {visum_hold}
Risum isum_src isum {risum}

* bias chain and tracker
.nodeset v(vbn)=0.28
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xfilter vctrl vc1 0 loop_filter
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd 0 vmid vctrl_force
Xvtoi vctrl vbn vtoi_isum vdd 0 vtoi
Vvtoi_isum vtoi_isum isum 0
Xband band0 band1 band2 band3 cal_en vbn isum vdd 0 band_dac
Xtracker vctrl vmid hold vbn tracker_isum vdrift vdd 0 drift_tracker
Vtracker_isum tracker_isum isum 0
Xreplica isum pll_en vtail vbp vdd 0 replica_bias
Xring vtail vbp vdd 0 ring_tails

* ring tails as DC load
* Each stage takes the common level of its own outputs at both inputs, as in the replica tail deck, so every tail
* sits on vtail and every load on vbp at the ring's balanced point.
.subckt ring_tails vtail vbp vdd vss
Xstage1 common1 common1 s1p s1n vtail vbp vdd vss delay_cell
Xstage2 common2 common2 s2p s2n vtail vbp vdd vss delay_cell
Xstage3 common3 common3 s3p s3n vtail vbp vdd vss delay_cell
Xstage4 common4 common4 s4p s4n vtail vbp vdd vss delay_cell
Rcommon1_p s1p common1 1meg
Rcommon1_n s1n common1 1meg
Rcommon2_p s2p common2 1meg
Rcommon2_n s2n common2 1meg
Rcommon3_p s3p common3 1meg
Rcommon3_n s3n common3 1meg
Rcommon4_p s4p common4 1meg
Rcommon4_n s4n common4 1meg
Cw_s1p s1p vss {wire_between*wire_scale*cap_scale}
Cw_s1n s1n vss {wire_between*wire_scale*cap_scale}
Cw_s2p s2p vss {wire_between*wire_scale*cap_scale}
Cw_s2n s2n vss {wire_between*wire_scale*cap_scale}
Cw_s3p s3p vss {wire_between*wire_scale*cap_scale}
Cw_s3n s3n vss {wire_between*wire_scale*cap_scale}
Cw_s4p s4p vss {wire_between*wire_scale*cap_scale}
Cw_s4n s4n vss {wire_between*wire_scale*cap_scale}
.ends

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel0 cal_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel1 cal_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
Cw_hold hold 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
