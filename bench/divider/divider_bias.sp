* divider bench ring bias

.param vctl=0.448

Vdd vdd 0 {vdd}
Vpll_en_src pll_en_src 0 {vdd}
Rpll_en_src pll_en_src pll_en 1k
Vband_src band_src 0 {vdd}
Rband_src band_src band 1k
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* bias chain at band 15
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band band band band 0 vbn isum vdd 0 band_dac
Xreplica isum pll_en vtail vbp vdd 0 replica_bias

Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band band 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
