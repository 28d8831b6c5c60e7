* closed loop on transistors
.include ../../spice/ring.sp
.include ../../spice/txclk_pll.sp
.include loop_drive.sp

* txclk_pll's own level, with each block group's supply through its own source
Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vmid vdd_bias vdd_pfd
+ vdd_pump 0 txclk_core
Xoscillator vctrl vmid vbn pll_en cal_en drift_hold div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdrift
+ vdd_bias vdd_replica vdd_ring vdd_buffers vdd_dividers vdd_tracker 0 txclk_oscillator
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}

* group supplies
* Each source has its plus node on the group's side, so that its current has the sign of Vdd's.
Vsupply_ring vdd_ring vdd 0
Vsupply_replica vdd_replica vdd 0
Vsupply_bias vdd_bias vdd 0
Vsupply_buffers vdd_buffers vdd 0
Vsupply_dividers vdd_dividers vdd 0
Vsupply_pfd vdd_pfd vdd 0
Vsupply_pump vdd_pump vdd 0
Vsupply_tracker vdd_tracker vdd 0

* start the ring off balance, with the divider clock low and the tracker released from its zero point
.ic v(vctrl)={vctrl_init} v(xcore.vc1)={vctrl_init} v(xoscillator.clkp)={vdd}
+ v(xoscillator.clkn)={0.5*vdd} v(xoscillator.half)=0 v(vdrift)={vdrift_init}
