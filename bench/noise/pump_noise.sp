* pump noise in a held state
* Vhold holds vctrl with no resistance, and Hsense gives the current into it as a voltage of 1 V per A, so the
* noise at v(sense) is the pump's output current noise.
.param vhold_v={0.465*vdd} up_level=0 dn_level=0 trim_level0=0 trim_level1=0 trim_level2=0 trim_level3=0

Vdd vdd 0 {vdd}

* switch levels and codes as from the detector and logic cells
Vup up_src 0 {up_level*vdd}
Rup up_src up 1k
Vupb upb_src 0 {(1-up_level)*vdd}
Rupb upb_src upb 1k
Vdn dn_src 0 {dn_level*vdd}
Rdn dn_src dn 1k
Vdnb dnb_src 0 {(1-dn_level)*vdd}
Rdnb dnb_src dnb 1k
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

* held control voltage and its current
Vhold vctrl 0 dc {vhold_v} ac 1
Hsense sense 0 Vhold 1

* pump and its bias
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 pump

* wires between blocks
Cw_up up 0 {wire_between*wire_scale*cap_scale}
Cw_upb upb 0 {wire_between*wire_scale*cap_scale}
Cw_dn dn 0 {wire_between*wire_scale*cap_scale}
Cw_dnb dnb 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
