* closed loop with behavioural oscillator and dividers
.include ../../spice/txclk_pll.sp
.include behavioural.sp
.include loop_drive.sp

.param f0=4e9 v0=0.33 kv=2.2e9 kv2=0 divide=16

Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vdd vdd vdd 0 txclk_core
Xosc vctrl vbn pll_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd 0 oscillator_model
+ f0={f0} v0={v0} kv={kv} kv2={kv2} divide={divide}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}

.ic v(vctrl)={vctrl_init} v(xcore.vc1)={vctrl_init}
