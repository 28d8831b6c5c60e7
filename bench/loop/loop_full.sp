* closed loop on transistors
.include ../../spice/ring.sp
.include ../../spice/txclk_pll.sp
.include loop_drive.sp

Xpll ref pll_en pfd_rst div_rst cal_en cal_sel0 cal_sel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 n_sel0 n_sel1 fb clk_out vctrl vdd 0 txclk_pll

* start the ring off balance, with the divider clock low
.ic v(vctrl)={vctrl_init} v(xpll.xcore.vc1)={vctrl_init} v(xpll.xoscillator.clkp)={vdd}
+ v(xpll.xoscillator.clkn)={0.5*vdd} v(xpll.xoscillator.half)=0
