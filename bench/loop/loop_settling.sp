* closed loop with behavioural oscillator and dividers
.include ../../spice/txclk_pll.sp
.include behavioural.sp
.include loop_drive.sp

.param f0=4e9 v0=0.33 kv=2.2e9 kv2=0 divide=16 isum_level=0.37 chain_gain=2.25e-3

Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vmid vdd vdd vdd 0 txclk_core

* drift tracker, released from its zero point
* The behavioural oscillator takes the tracker's correction as a control voltage. Visum holds the tracker's isum
* at the chain's isum level in lock, and its current over G, the chain's d isum / d vctrl at the lock point, adds
* to vctrl at the oscillator's input, as the same current into isum moves the ring.
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd 0 drift_tracker
Visum isum 0 {isum_level}
Bcontrol control 0 v=v(vctrl)+i(Visum)/{chain_gain}

Xosc control vbn pll_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd 0 oscillator_model
+ f0={f0} v0={v0} kv={kv} kv2={kv2} divide={divide}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}

.ic v(vctrl)={vctrl_init} v(xcore.vc1)={vctrl_init} v(vdrift)={vdrift_init}
