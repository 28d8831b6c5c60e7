* loop filter
.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {8.2k*res_scale} $ with the fine path's lower oscillator gain, puts the zero at 0.84 MHz with C1 and the pump trim near the middle of its codes
C1 vc1 vss {23.1p*cap_scale} $ C1/C2 = 15 gives about 61 degrees of phase margin near a 4.4 MHz crossover
C2 vctrl vss {1.54p*cap_scale} $ pole at 13 MHz, which also takes the reference ripple off vctrl
.ends
