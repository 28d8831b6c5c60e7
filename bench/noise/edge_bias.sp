* ring bias at the lock point
.param vctl=0.33 band_level0=0 band_level1=0 band_level2=0 band_level3=0

Vdd vdd 0 {vdd}
Vpll_en_src pll_en_src 0 {vdd}
Rpll_en_src pll_en_src pll_en 1k
Vband0 band0_src 0 {band_level0*vdd}
Rband0 band0_src band0 1k
Vband1 band1_src 0 {band_level1*vdd}
Rband1 band1_src band1 1k
Vband2 band2_src 0 {band_level2*vdd}
Rband2 band2_src band2 1k
Vband3 band3_src 0 {band_level3*vdd}
Rband3 band3_src band3 1k
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* bias chain at the band
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band0 band1 band2 band3 0 vbn isum vdd 0 band_dac
Xreplica isum pll_en vtail vbp vdd 0 replica_bias

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
