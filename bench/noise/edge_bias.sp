* ring bias at the lock point
.param vctl=0.33 band_level0=0 band_level1=0 band_level2=0 band_level3=0

Vdd vdd 0 {vdd}
Vpll_en_src pll_en_src 0 {vdd}
Rpll_en_src pll_en_src pll_en 1k
Vband0 band0_src 0 {band_level0*vdd}
Rband0 band0_src band0 1k
Vband1 band1_src 0 {band_level1*vdd}
Rband1 band1_src band1 1k
Vband2 band2_src 0 {band_level2*vdd}
Rband2 band2_src band2 1k
Vband3 band3_src 0 {band_level3*vdd}
Rband3 band3_src band3 1k
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* bias chain at the band
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band0 band1 band2 band3 0 vbn isum vdd 0 band_dac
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

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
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
