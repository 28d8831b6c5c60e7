* loop filter
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {3.33k*res_scale} $ a third of 10 kOhm keeps its noise at the ring low against the high oscillator gain, zero at 0.84 MHz with C1
C1 vc1 vss {57p*cap_scale} $ C1/C2 = 15 gives about 61 degrees of phase margin at a 3.1 MHz crossover
C2 vctrl vss {3.9p*cap_scale} $ pole at 13 MHz, which also takes the reference ripple off vctrl
.ends
