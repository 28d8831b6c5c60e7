* detector and pump charge per reference cycle
* vctrl is held by Vhold through 100 Ohm into the loop filter, and the charge that the pump delivers in a cycle
* is the integral of i(Vhold). The force and vtoi are left out because the held vctrl makes them no load, and
* their leakage is measured at rest.
.param vhold_v={0.465*vdd} period=4n first_edge=1.5n phase_start=-2p phase_step=4p edge=20p

* Let the time step follow the charge of 0.15 fF nodes. With the default chgtol of 10 fC every edge of the
* detector collapses the step. trtol=2 keeps an offset within 0.5 ps of a trtol=1 run at 17 % less CPU,
* and the default trtol of 7 misses it by up to 11 ps.
.option chgtol=1e-16 trtol=2

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vhigh high_src 0 {vdd}
Vlow low_src 0 0

* reference and feedback with real edges
* The feedback period is longer by phase_step, so the phase error grows by that much every cycle.
Vref_src ref_src 0 pulse(0 {vdd} {first_edge-2*edge} {edge} {edge} {period/2-edge} {period})
Xref_first ref_src ref_mid vbench 0 bench_inverter
Xref_second ref_mid ref_drive vbench 0 bench_inverter
Rref ref_drive ref 200
Vfb_src fb_src 0 pulse(0 {vdd} {first_edge-2*edge+phase_start} {edge} {edge} {period/2-edge} {period+phase_step})
Xfb_first fb_src fb_mid vbench 0 bench_inverter
Xfb_second fb_mid fb_drive vbench 0 bench_inverter
Rfb fb_drive fb 200

* static controls as from logic cells
* Tie the trim low, because trim 0 has the fewest source instances to average and the least degeneration.
Rrst low_src pfd_rst 1k
Rpll_en high_src pll_en 1k
Rtrim0 low_src trim0 1k
Rtrim1 low_src trim1 1k
Rtrim2 low_src trim2 1k
Rtrim3 low_src trim3 1k

* held control voltage
* Hold through 100 Ohm into C2, about 0.4 ns, so the trapezoidal rule does not ring on a stiff vctrl.
Vhold hold 0 {vhold_v}
Rhold hold vctrl 100

* detector and pump
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 pump
Xfilter vctrl vc1 0 loop_filter

* start idle with the flip-flops precharged
* This gives the dynamic nodes an operating point without a reset pulse, whose release would cost as many
* time steps as a reference edge.
.ic v(xpfd.up_x)={vdd} v(xpfd.up_m)={vdd} v(xpfd.up_y)={vdd} v(xpfd.up_b)=0
.ic v(xpfd.dn_x)={vdd} v(xpfd.dn_m)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.dn_b)=0
.ic v(xpfd.and_a)={vdd} v(xpfd.reset)=0

* wires between blocks
Cw_ref ref 0 {wire_between*wire_scale*cap_scale}
Cw_fb fb 0 {wire_between*wire_scale*cap_scale}
Cw_pfd_rst pfd_rst 0 {wire_between*wire_scale*cap_scale}
Cw_up up 0 {wire_between*wire_scale*cap_scale}
Cw_upb upb 0 {wire_between*wire_scale*cap_scale}
Cw_dn dn 0 {wire_between*wire_scale*cap_scale}
Cw_dnb dnb 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
