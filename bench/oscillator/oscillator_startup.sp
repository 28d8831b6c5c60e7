* oscillator bias start-up
.include oscillator.sp

* start with the bias, replica and ring off
* cal_en and drift_hold are high, as the sequencer holds them from pll_en through the calibration, and vdrift is
* left free to settle at its zero point.
.param pll_en_start=0 cal_en_level=1 drift_hold_level=1 drift_forced=0

* ring kick
* The bench sets kick_time and kick_charge. The triangle holds kick_charge over its 20 ps.
Ikick 0 clkp pwl(0 0 {kick_time} 0 {kick_time+10p} {kick_charge/10p} {kick_time+20p} 0)
