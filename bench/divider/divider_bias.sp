* divider bench ring bias

.param vctl=0.448

Vdd vdd 0 {vdd}
Vpll_en_src pll_en_src 0 {vdd}
Rpll_en_src pll_en_src pll_en 1k
Vband_src band_src 0 {vdd}
Rband_src band_src band 1k
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* bias chain at band 15
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band band band band 0 vbn isum vdd 0 band_dac
Xreplica isum pll_en vtail vbp vdd 0 replica_bias

* window middle from vctrl_force, switched off as in lock
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rcal_en low_src cal_en 1k
Rcal_sel0 high_src cal_sel0 1k
Rcal_sel1 low_src cal_sel1 1k
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd 0 vmid vctrl_force

* drift tracker in tracking
* vdrift is forced at its zero point through 1 kOhm, from an operating point with drift_hold high and vdrift free
* (drift_forced=0, which leaves it on 1 TOhm).
.param drift_hold_level=0 drift_level=0.35 drift_forced=1
Vdrift_hold drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold drift_hold_src drift_hold 1k
Vdrift vdrift_src 0 {drift_level}
Rdrift vdrift_src vdrift {1k+1e12*(1-drift_forced)}
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd 0 drift_tracker

Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band band 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel0 cal_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel1 cal_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
