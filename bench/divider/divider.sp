* divider chain bench

.param period=150p vtail_level=0.38 vbp_level=0.29

Vdd vdd 0 {vdd}

* ring bias of band 15 at the high tap, from the bias deck's operating point
Vtail vtail 0 {vtail_level}
Vbp vbp 0 {vbp_level}

* drive at ring levels
* A sine between vbp and vdd stands in for the stage before the tap, whose output at the top band is close to
* a sine, so the tap gets the ring's own edge from the real stage that drives it.
Vclkp_src clkp_src 0 sin({0.5*(vdd+vbp_level)} {0.5*(vdd-vbp_level)} {1/period} 0 0 0)
Vclkn_src clkn_src 0 sin({0.5*(vdd+vbp_level)} {0.5*(vdd-vbp_level)} {1/period} 0 0 180)
* Feed it through 500 Ohm, about the output resistance of a ring stage's symmetric load.
Rclkp clkp_src clkp 500
Rclkn clkn_src clkn 500

* one ring stage drives the tap, the next one loads it
Xstage2 clkp clkn divp divn vtail vbp vdd 0 delay_cell
Xstage3 divp divn s3p s3n vtail vbp vdd 0 delay_cell

* divider chain as in the loop
Xbuffer divp divn divclk vdd 0 buffer drive=0.0625
Xdiv2 divclk 0 half vdd 0 div2_tspc
Xprog half n_sel0 n_sel1 div_rst fb vdd 0 prog_div

* detector fb input and logic fb_clk
Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
Clogic fb 0 1f

* sequencer outputs through a logic cell's impedance
* The bench writes the pwl sources of div_rst_src, n_sel0_src and n_sel1_src for its windows.
Rdiv_rst div_rst_src div_rst 1k
Rn_sel0 n_sel0_src n_sel0 1k
Rn_sel1 n_sel1_src n_sel1 1k
Vref_src ref_src 0 0
Rref ref_src ref 1k
Vpfd_rst_src pfd_rst_src 0 {vdd}
Rpfd_rst pfd_rst_src pfd_rst 1k

* hold the divider clocks low for the operating point
* With the buffer resting at its trip point the TSPC nodes have no operating point, so both clocks are held low.
.ic v(divclk)=0 v(half)=0

* wires between blocks
Cw_clkp clkp 0 {wire_between*wire_scale*cap_scale}
Cw_clkn clkn 0 {wire_between*wire_scale*cap_scale}
Cw_divp divp 0 {wire_between*wire_scale*cap_scale}
Cw_divn divn 0 {wire_between*wire_scale*cap_scale}
Cw_s3p s3p 0 {wire_between*wire_scale*cap_scale}
Cw_s3n s3n 0 {wire_between*wire_scale*cap_scale}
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
