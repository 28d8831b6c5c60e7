* feedback and clock edges at the lock rate
* Two ring stages driven by a sine at ring levels stand in for the ring at its lock bias, one for each buffer,
* each loaded by the next stage. The divider runs at N = 16 into the detector, whose reference edge comes
* through bench inverters, and the detector drives the pump at vctrl held by Vhold.
.param period=250p vtail_level=0.35 vbp_level=0.3 vhold_v={0.465*vdd} release=2.5n ref_rise=3.5n logic_edge=20p
.param trim_level0=0 trim_level1=0 trim_level2=0 trim_level3=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ring bias
Vtail vtail 0 {vtail_level}
Vbp vbp 0 {vbp_level}

* drive at ring levels through about a ring load's output resistance
Vclkp_src clkp_src 0 sin({0.5*(vdd+vbp_level)} {0.5*(vdd-vbp_level)} {1/period} 0 0 0)
Vclkn_src clkn_src 0 sin({0.5*(vdd+vbp_level)} {0.5*(vdd-vbp_level)} {1/period} 0 0 180)
Rclkp clkp_src drivep 500
Rclkn clkn_src driven 500

* ring stages at the clock and divider taps, each with the next stage as its load
Xstage_clk drivep driven clkp clkn vtail vbp vdd 0 delay_cell
Xstage_clk_load clkp clkn s1p s1n vtail vbp vdd 0 delay_cell
Xstage_div drivep driven divp divn vtail vbp vdd 0 delay_cell
Xstage_div_load divp divn s3p s3n vtail vbp vdd 0 delay_cell

* buffers, the clock buffer into the serializer input
Xbuffer_clk clkp clkn clk_out vdd 0 buffer
Cserializer clk_out 0 20f
Xbuffer_div divp divn divclk vdd 0 buffer drive=0.0625

* divider at N = 16
Xdiv2 divclk 0 half vdd 0 div2_tspc
Xprog half n_sel0 n_sel1 div_rst fb vdd 0 prog_div
Vn_sel0_src n_sel0_src 0 0
Rn_sel0 n_sel0_src n_sel0 1k
Vn_sel1_src n_sel1_src 0 {vdd}
Rn_sel1 n_sel1_src n_sel1 1k
Vdiv_rst_src div_rst_src 0 pwl(0 {vdd} {release} {vdd} {release+logic_edge} 0)
Rdiv_rst div_rst_src div_rst 1k

* reference edge
Vref_src ref_src 0 pwl(0 0 {ref_rise} 0 {ref_rise+logic_edge} {vdd})
Xref_first ref_src ref_mid vbench 0 bench_inverter
Xref_second ref_mid ref_drive vbench 0 bench_inverter
Rref ref_drive ref 200

* detector and pump
Vpfd_rst_src pfd_rst_src 0 0
Rpfd_rst pfd_rst_src pfd_rst 1k
Vpll_en pll_en_src 0 {vdd}
Rpll_en pll_en_src pll_en 1k
Vtrim0 trim0_src 0 {trim_level0*vdd}
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 {trim_level1*vdd}
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 {trim_level2*vdd}
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 {trim_level3*vdd}
Rtrim3 trim3_src trim3 1k
Vhold hold 0 {vhold_v}
Rhold hold vctrl 10
Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 pump

* start the detector reset and the divider clocks low
* The detector's precharged nodes and the TSPC nodes have no operating point of their own.
.ic v(divclk)=0 v(half)=0
.ic v(xpfd.up_x)={vdd} v(xpfd.up_m)={vdd} v(xpfd.up_y)={vdd} v(xpfd.up_b)=0
.ic v(xpfd.dn_x)={vdd} v(xpfd.dn_m)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.dn_b)=0
.ic v(xpfd.and_a)={vdd} v(xpfd.reset)=0

* wires between blocks
Cw_clkp clkp 0 {wire_between*wire_scale*cap_scale}
Cw_clkn clkn 0 {wire_between*wire_scale*cap_scale}
Cw_divp divp 0 {wire_between*wire_scale*cap_scale}
Cw_divn divn 0 {wire_between*wire_scale*cap_scale}
Cw_s1p s1p 0 {wire_between*wire_scale*cap_scale}
Cw_s1n s1n 0 {wire_between*wire_scale*cap_scale}
Cw_s3p s3p 0 {wire_between*wire_scale*cap_scale}
Cw_s3n s3n 0 {wire_between*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {wire_between*wire_scale*cap_scale}
Cw_divclk divclk 0 {wire_between*wire_scale*cap_scale}
Cw_half half 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}
Cw_div_rst div_rst 0 {wire_between*wire_scale*cap_scale}
Cw_n_sel0 n_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_n_sel1 n_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_ref ref 0 {wire_between*wire_scale*cap_scale}
Cw_pfd_rst pfd_rst 0 {wire_between*wire_scale*cap_scale}
Cw_up up 0 {wire_between*wire_scale*cap_scale}
Cw_upb upb 0 {wire_between*wire_scale*cap_scale}
Cw_dn dn 0 {wire_between*wire_scale*cap_scale}
Cw_dnb dnb 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
