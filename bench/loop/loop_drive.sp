* loop drive

.param ref_delay=10n pfd_release=9n div_release=2n edge=20p vctrl_init=0.3
.param pll_en_level=1 cal_en_level=0 cal_sel0_level=1 cal_sel1_level=0 drift_hold_level=0 vdrift_init=0.35
.param band0_level=0 band1_level=0 band2_level=0 band3_level=0
.param trim0_level=0 trim1_level=0 trim2_level=0 trim3_level=0
.param n_sel0_level=0 n_sel1_level=0

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference with real edges
Vref_src ref_src 0 pulse(0 {vdd} {ref_delay-2*edge} {edge} {edge} {2n-edge} 4n)
Xref_first ref_src ref_mid vbench 0 bench_inverter
Xref_second ref_mid ref_drive vbench 0 bench_inverter
Rref ref_drive ref 200

* resets from the sequencer
Vpfd_rst pfd_rst_src 0 pwl(0 {vdd} {pfd_release} {vdd} {pfd_release+edge} 0)
Rpfd_rst pfd_rst_src pfd_rst 1k
Vdiv_rst div_rst_src 0 pwl(0 {vdd} {div_release} {vdd} {div_release+edge} 0)
Rdiv_rst div_rst_src div_rst 1k

* static codes through 1 kOhm, as from a logic cell
Vpll_en_src pll_en_src 0 {pll_en_level*vdd}
Rpll_en_src pll_en_src pll_en 1k
Vcal_en_src cal_en_src 0 {cal_en_level*vdd}
Rcal_en_src cal_en_src cal_en 1k
Vcal_sel0_src cal_sel0_src 0 {cal_sel0_level*vdd}
Rcal_sel0_src cal_sel0_src cal_sel0 1k
Vcal_sel1_src cal_sel1_src 0 {cal_sel1_level*vdd}
Rcal_sel1_src cal_sel1_src cal_sel1 1k
Vdrift_hold_src drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold_src drift_hold_src drift_hold 1k
Vband0_src band0_src 0 {band0_level*vdd}
Rband0_src band0_src band0 1k
Vband1_src band1_src 0 {band1_level*vdd}
Rband1_src band1_src band1 1k
Vband2_src band2_src 0 {band2_level*vdd}
Rband2_src band2_src band2 1k
Vband3_src band3_src 0 {band3_level*vdd}
Rband3_src band3_src band3 1k
Vtrim0_src trim0_src 0 {trim0_level*vdd}
Rtrim0_src trim0_src trim0 1k
Vtrim1_src trim1_src 0 {trim1_level*vdd}
Rtrim1_src trim1_src trim1 1k
Vtrim2_src trim2_src 0 {trim2_level*vdd}
Rtrim2_src trim2_src trim2 1k
Vtrim3_src trim3_src 0 {trim3_level*vdd}
Rtrim3_src trim3_src trim3 1k
Vn_sel0_src n_sel0_src 0 {n_sel0_level*vdd}
Rn_sel0_src n_sel0_src n_sel0 1k
Vn_sel1_src n_sel1_src 0 {n_sel1_level*vdd}
Rn_sel1_src n_sel1_src n_sel1 1k

* wires and loads
Cw_ref ref 0 {wire_between*wire_scale*cap_scale}
Cw_pfd_rst pfd_rst 0 {wire_between*wire_scale*cap_scale}
Cw_div_rst div_rst 0 {wire_between*wire_scale*cap_scale}
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel0 cal_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel1 cal_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
Cw_trim0 trim0 0 {wire_between*wire_scale*cap_scale}
Cw_trim1 trim1 0 {wire_between*wire_scale*cap_scale}
Cw_trim2 trim2 0 {wire_between*wire_scale*cap_scale}
Cw_trim3 trim3 0 {wire_between*wire_scale*cap_scale}
Cw_n_sel0 n_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_n_sel1 n_sel1 0 {wire_between*wire_scale*cap_scale}
Cserializer clk_out 0 20f
Clogic fb 0 1f
