* oscillator bias start-up
.include oscillator.sp

* start with the bias, replica and ring off
* cal_en is high, as the sequencer holds it from the bias wait to the end of the gain trim.
.param pll_en_start=0 cal_en_level=1

* ring kick
* The bench sets kick_time and kick_charge. The triangle holds kick_charge over its 20 ps.
Ikick 0 clkp pwl(0 0 {kick_time} 0 {kick_time+10p} {kick_charge/10p} {kick_time+20p} 0)
