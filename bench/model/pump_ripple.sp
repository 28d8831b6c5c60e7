* detector, pump and filter in lock
* The feedback edge trails the reference by the phase at which the pump's charge balances, and vctrl floats on
* the filter with the force off and the gates of vtoi and the drift tracker on it, as in the loop, so its ripple is
* the loop's own.
.param vctrl_init={0.465*vdd} period=4n first_edge=1.5n phase=0 edge=20p
.param trim_level0=0 trim_level1=0 trim_level2=0 trim_level3=0

* Let the time step follow the charge of 0.15 fF nodes, as in the charge runs.
.option chgtol=1e-16 trtol=2

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vhigh high_src 0 {vdd}
Vlow low_src 0 0

* reference and feedback with real edges
Vref_src ref_src 0 pulse(0 {vdd} {first_edge-2*edge} {edge} {edge} {period/2-edge} {period})
Xref_first ref_src ref_mid vbench 0 bench_inverter
Xref_second ref_mid ref_drive vbench 0 bench_inverter
Rref ref_drive ref 200
Vfb_src fb_src 0 pulse(0 {vdd} {first_edge-2*edge+phase} {edge} {edge} {period/2-edge} {period})
Xfb_first fb_src fb_mid vbench 0 bench_inverter
Xfb_second fb_mid fb_drive vbench 0 bench_inverter
Rfb fb_drive fb 200

* static controls as from logic cells
Vtrim0 trim0_src 0 {trim_level0*vdd}
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 {trim_level1*vdd}
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 {trim_level2*vdd}
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 {trim_level3*vdd}
Rtrim3 trim3_src trim3 1k
Rrst low_src pfd_rst 1k
Rpll_en high_src pll_en 1k
Rcal_en low_src cal_en 1k
Rcal_sel0 high_src cal_sel0 1k
Rcal_sel1 low_src cal_sel1 1k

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

* start at the lock voltage with the flip-flops precharged
.ic v(vctrl)={vctrl_init} v(vc1)={vctrl_init}
.ic v(xpfd.up_x)={vdd} v(xpfd.up_m)={vdd} v(xpfd.up_y)={vdd} v(xpfd.up_b)=0
.ic v(xpfd.dn_x)={vdd} v(xpfd.dn_m)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.dn_b)=0
.ic v(xpfd.and_a)={vdd} v(xpfd.reset)=0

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
