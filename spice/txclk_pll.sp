* txclk pll
.subckt txclk_pll ref pll_en pfd_rst div_rst cal_en cal_sel0 cal_sel1 drift_hold band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 n_sel0 n_sel1 fb clk_out vctrl vdd vss
* Each block group has its own supply port on the levels below, tied to vdd here, so that a testbench can
* measure each group's current.
Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vmid vdd vdd vdd vss
+ txclk_core
Xoscillator vctrl vmid vbn pll_en cal_en drift_hold div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdrift
+ vdd vdd vdd vdd vdd vdd vss txclk_oscillator
Cw_vctrl vctrl vss {wire_between*wire_scale*cap_scale}
Cw_vmid vmid vss {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift vss {wire_between*wire_scale*cap_scale}
Cw_vbn vbn vss {wire_between*wire_scale*cap_scale}
Cw_fb fb vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_core ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vmid
+ vdd_bias vdd_pfd vdd_pump vss

* bias
Xbias pll_en vbn vbn_pump vdd_bias vss bias_gen

* detector, pump and filter
Xpfd ref fb pfd_rst up upb dn dnb vdd_pfd vss pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd_pump vss pump
Xfilter vctrl vc1 vss loop_filter
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd_bias vss vmid vctrl_force

* wires between blocks
Cw_vbn_pump vbn_pump vss {wire_between*wire_scale*cap_scale}
Cw_up up vss {wire_between*wire_scale*cap_scale}
Cw_upb upb vss {wire_between*wire_scale*cap_scale}
Cw_dn dn vss {wire_between*wire_scale*cap_scale}
Cw_dnb dnb vss {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_oscillator vctrl vmid vbn pll_en cal_en drift_hold div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb
+ clk_out vdrift vdd_bias vdd_replica vdd_ring vdd_buffers vdd_dividers vdd_tracker vss

* ring and buffers
Xvco vctrl vmid vbn pll_en cal_en drift_hold band0 band1 band2 band3 clkp clkn clk_out divclk vdrift vdd_bias
+ vdd_replica vdd_ring vdd_buffers vdd_tracker vss txclk_vco

* dividers
* Keep div2_tspc running in reset, because prog_div clears its count only on clock edges.
Xdiv2 divclk vss half vdd_dividers vss div2_tspc
Xprog half n_sel0 n_sel1 div_rst fb vdd_dividers vss prog_div

* wires between blocks
Cw_clkp clkp vss {wire_between*wire_scale*cap_scale}
Cw_clkn clkn vss {wire_between*wire_scale*cap_scale}
Cw_divclk divclk vss {wire_between*wire_scale*cap_scale}
Cw_half half vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_vco vctrl vmid vbn pll_en cal_en drift_hold band0 band1 band2 band3 clkp clkn clk_out divclk vdrift
+ vdd_bias vdd_replica vdd_ring vdd_buffers vdd_tracker vss

* tuning and bias
Xvtoi vctrl vbn isum vdd_bias vss vtoi
Xband band0 band1 band2 band3 cal_en vbn isum vdd_bias vss band_dac
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd_tracker vss drift_tracker
Xreplica isum pll_en vtail vbp vdd_replica vss replica_bias
Xring vtail vbp clkp clkn divp divn vdd_ring vss ring

* buffers
* The divider buffer drives only div2_tspc's clock pin and its wire, about a sixteenth of the serializer load.
Xbuffer_clk clkp clkn clk_out vdd_buffers vss buffer
Xbuffer_div divp divn divclk vdd_buffers vss buffer drive=0.0625

* wires between blocks
Cw_isum isum vss {wire_between*wire_scale*cap_scale}
Cw_vtail vtail vss {wire_between*wire_scale*cap_scale}
Cw_vbp vbp vss {wire_between*wire_scale*cap_scale}
Cw_divp divp vss {wire_between*wire_scale*cap_scale}
Cw_divn divn vss {wire_between*wire_scale*cap_scale}
.ends
