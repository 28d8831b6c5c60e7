* filter and force noise at vctrl
* The pump is left out, so vctrl sees the filter, the force switched off and the inputs of vtoi and the drift
* tracker. Lhold sets the operating point at vhold_v and is open above a few hertz. It resonates with C1 + C2 near
* 20 Hz, far below the lowest point of the analysis.
.param vhold_v={0.465*vdd} cal_sel0_level=1 cal_sel1_level=0

Vdd vdd 0 {vdd}

* static controls as from logic cells
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rpll_en high_src pll_en 1k
Rcal_en low_src cal_en 1k
Vcal_sel0 cal_sel0_src 0 {cal_sel0_level*vdd}
Rcal_sel0 cal_sel0_src cal_sel0 1k
Vcal_sel1 cal_sel1_src 0 {cal_sel1_level*vdd}
Rcal_sel1 cal_sel1_src cal_sel1 1k

* held control voltage
Vhold hold 0 dc {vhold_v} ac 1
Lhold hold vctrl 1e6

* filter, force and the vtoi input on vctrl
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xfilter vctrl vc1 0 loop_filter
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd 0 vmid vctrl_force
* vtoi's and the tracker's output held near the replica's isum level
Xvtoi vctrl vbn isum vdd 0 vtoi
Visum isum 0 {0.53*vdd}

* drift tracker in tracking
* Ldrift holds vdrift at its zero point for the operating point, which one with drift_hold high and vdrift free
* (drift_forced=0, 1 TOhm in series) gives first, and is open at the loop's frequencies, so that vdrift rides on
* C_drift with gm1's output on it as in lock.
.param drift_hold_level=0 drift_level=0.35 drift_forced=1
Vdrift_hold drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold drift_hold_src drift_hold 1k
Vdrift vdrift_src 0 {drift_level}
Rdrift vdrift_src vdrift_held {1+1e12*(1-drift_forced)} noisy=0
Ldrift vdrift_held vdrift 1e6
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd 0 drift_tracker

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel0 cal_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel1 cal_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
