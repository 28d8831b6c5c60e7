* oscillator bias start-up
.include oscillator.sp

* start with the bias, replica and ring off
.param pll_en_start=0
