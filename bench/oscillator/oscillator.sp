* oscillator tuning
.include ../../spice/ring.sp
.include ../../spice/txclk_pll.sp

.param vctl=0.3 supply_scale=1 band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0
.param pll_en_start=1 pll_en_rise=2n cal_en_level=0
.param drift_hold_level=0 drift_level=0.35 drift_forced=1

* supply
Vdd vdd 0 {vdd*supply_scale}

* logic inputs through a logic cell's 1 kOhm
* The band bits stay at the nominal logic level when the supply is moved, so that the pushing is the ring's own.
Vpll_en_src pll_en_src 0 pwl(0 {pll_en_start*vdd} {pll_en_rise} {pll_en_start*vdd} {pll_en_rise+20p} {vdd})
Rpll_en pll_en_src pll_en 1k
Vband0_src band0_src 0 {band_bit0*vdd}
Rband0 band0_src band0 1k
Vband1_src band1_src 0 {band_bit1*vdd}
Rband1 band1_src band1 1k
Vband2_src band2_src 0 {band_bit2*vdd}
Rband2 band2_src band2 1k
Vband3_src band3_src 0 {band_bit3*vdd}
Rband3 band3_src band3 1k
Vcal_en_src cal_en_src 0 {cal_en_level*vdd}
Rcal_en cal_en_src cal_en 1k
Vdrift_hold_src drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold drift_hold_src drift_hold 1k

* control voltage, held as by the filter
Vctl vctrl_src 0 {vctl}
Rctl vctrl_src vctrl 100

* window middle as vctrl_force gives it, 0.465 of the supply through about 500 kOhm and 5 pF
Vmid vmid_src 0 {0.465*vdd*supply_scale}
Rmid vmid_src vmid 500k
Cmid vmid 0 5p

* vdrift as the tracker holds it in tracking
* The bench takes the level from an operating point with drift_hold high and forces it through 1 kOhm, so that
* gm1's output of well under 1 uA moves it by under 1 mV. drift_forced=0 leaves vdrift on 1 TOhm, free to settle
* at its zero point.
Vdrift_src vdrift_src 0 {drift_level}
Rdrift vdrift_src vdrift {1k+1e12*(1-drift_forced)}

* bias, ring and buffers
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvco vctrl vmid vbn pll_en cal_en drift_hold band0 band1 band2 band3 clkp clkn clk_out divclk vdrift vdd vdd vdd vdd
+ vdd 0 txclk_vco

* next stages
Cserializer clk_out 0 20f
* div2_tspc's clock pin takes about 0.25 fF per edge over its seven gate fins
Cdiv2_clock divclk 0 0.25f

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_clkp clkp 0 {wire_between*wire_scale*cap_scale}
Cw_clkn clkn 0 {wire_between*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {wire_between*wire_scale*cap_scale}
Cw_divclk divclk 0 {wire_between*wire_scale*cap_scale}
