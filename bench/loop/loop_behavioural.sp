* closed loop, behavioural detector, pump and oscillator
.include behavioural.sp
.include loop_drive.sp

.param f0=4e9 v0=0.33 kv=2.2e9 kv2=0 divide=16

Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd_model
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 pump_model
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xfilter vctrl vc1 0 loop_filter
Xosc vctrl vbn pll_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd 0 oscillator_model
+ f0={f0} v0={v0} kv={kv} kv2={kv2} divide={divide}

* wires between blocks
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_up up 0 {wire_between*wire_scale*cap_scale}
Cw_upb upb 0 {wire_between*wire_scale*cap_scale}
Cw_dn dn 0 {wire_between*wire_scale*cap_scale}
Cw_dnb dnb 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}

* Start the divider's phase at 0. Its operating point would otherwise sit at the 10 GOhm shunt times the phase
* current that the reset leaves, hundreds of volts, and fb could start high and fall before the first reference.
.ic v(vctrl)={vctrl_init} v(vc1)={vctrl_init} v(xosc.phase)=0
