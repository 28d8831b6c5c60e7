* txclk pll
.subckt txclk_pll ref pll_en pfd_rst div_rst cal_en cal_sel0 cal_sel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 n_sel0 n_sel1 fb clk_out vctrl vdd vss
Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vdd vss txclk_core
Xoscillator vctrl vbn pll_en cal_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd vss txclk_oscillator
Cw_vctrl vctrl vss {wire_between*wire_scale*cap_scale}
Cw_vbn vbn vss {wire_between*wire_scale*cap_scale}
Cw_fb fb vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_core ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vdd vss

* bias
Xbias pll_en vbn vbn_pump vdd vss bias_gen

* detector, pump and filter
Xpfd ref fb pfd_rst up upb dn dnb vdd vss pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd vss pump
Xfilter vctrl vc1 vss loop_filter
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd vss vmid vctrl_force

* wires between blocks
Cw_vbn_pump vbn_pump vss {wire_between*wire_scale*cap_scale}
Cw_up up vss {wire_between*wire_scale*cap_scale}
Cw_upb upb vss {wire_between*wire_scale*cap_scale}
Cw_dn dn vss {wire_between*wire_scale*cap_scale}
Cw_dnb dnb vss {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 vss {wire_between*wire_scale*cap_scale}
Cw_vmid vmid vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_oscillator vctrl vbn pll_en cal_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd vss

* ring and buffers
Xvco vctrl vbn pll_en cal_en band0 band1 band2 band3 clkp clkn clk_out divclk vdd vss txclk_vco

* dividers
* Keep div2_tspc running in reset, because prog_div clears its count only on clock edges.
Xdiv2 divclk vss half vdd vss div2_tspc
Xprog half n_sel0 n_sel1 div_rst fb vdd vss prog_div

* wires between blocks
Cw_clkp clkp vss {wire_between*wire_scale*cap_scale}
Cw_clkn clkn vss {wire_between*wire_scale*cap_scale}
Cw_divclk divclk vss {wire_between*wire_scale*cap_scale}
Cw_half half vss {wire_between*wire_scale*cap_scale}
.ends

.subckt txclk_vco vctrl vbn pll_en cal_en band0 band1 band2 band3 clkp clkn clk_out divclk vdd vss

* tuning and bias
Xvtoi vctrl vbn isum vdd vss vtoi
Xband band0 band1 band2 band3 cal_en vbn isum vdd vss band_dac
Xreplica isum pll_en vtail vbp vdd vss replica_bias
Xring vtail vbp clkp clkn divp divn vdd vss ring

* buffers
* The divider buffer drives only div2_tspc's clock pin and its wire, about a sixteenth of the serializer load.
Xbuffer_clk clkp clkn clk_out vdd vss buffer
Xbuffer_div divp divn divclk vdd vss buffer drive=0.0625

* wires between blocks
Cw_isum isum vss {wire_between*wire_scale*cap_scale}
Cw_vtail vtail vss {wire_between*wire_scale*cap_scale}
Cw_vbp vbp vss {wire_between*wire_scale*cap_scale}
Cw_divp divp vss {wire_between*wire_scale*cap_scale}
Cw_divn divn vss {wire_between*wire_scale*cap_scale}
.ends
