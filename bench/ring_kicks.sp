* ring charge kicks
.include oscillator.sp
