* detector and pump at rest
* The detector is held in reset, so the pump is idle, and Vhold holds vctrl through rhold. With the force on and
* rhold large, the force sets vctrl at its taps instead. The filter, the force, vtoi and the drift tracker load
* vctrl as in the loop.
.param vhold_v={0.465*vdd} rhold=100 cal_en_level=0 cal_sel0_level=1 cal_sel1_level=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference and feedback at rest
Vref_src ref_src 0 0
Xref_first ref_src ref_mid vbench 0 bench_inverter
Xref_second ref_mid ref_drive vbench 0 bench_inverter
Rref ref_drive ref 200
Vfb_src fb_src 0 0
Xfb_first fb_src fb_mid vbench 0 bench_inverter
Xfb_second fb_mid fb_drive vbench 0 bench_inverter
Rfb fb_drive fb 200

* static controls as from logic cells
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rrst high_src pfd_rst 1k
Rpll_en high_src pll_en 1k
Rtrim0 low_src trim0 1k
Rtrim1 low_src trim1 1k
Rtrim2 low_src trim2 1k
Rtrim3 low_src trim3 1k
Vcal_en cal_en_src 0 {cal_en_level*vdd}
Rcal_en cal_en_src cal_en 1k
Vcal_sel0 cal_sel0_src 0 {cal_sel0_level*vdd}
Rcal_sel0 cal_sel0_src cal_sel0 1k
Vcal_sel1 cal_sel1_src 0 {cal_sel1_level*vdd}
Rcal_sel1 cal_sel1_src cal_sel1 1k

* held control voltage
Vhold hold 0 {vhold_v}
Rhold hold vctrl {rhold}

* detector, pump and the loads on vctrl
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 pump
Xfilter vctrl vc1 0 loop_filter
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd 0 vmid vctrl_force
* vtoi's and the tracker's output held near the replica's isum level
Xvtoi vctrl vbn isum vdd 0 vtoi
Visum isum 0 {0.53*vdd}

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
Cw_ref ref 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}
Cw_pfd_rst pfd_rst 0 {wire_between*wire_scale*cap_scale}
Cw_up up 0 {wire_between*wire_scale*cap_scale}
Cw_upb upb 0 {wire_between*wire_scale*cap_scale}
Cw_dn dn 0 {wire_between*wire_scale*cap_scale}
Cw_dnb dnb 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
