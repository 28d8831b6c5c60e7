* behavioural loop blocks

* tri-state detector
.subckt pfd_model ref fb rst up upb dn dnb vdd vss
Aadc [ref fb rst vdd] [ref_d fb_d rst_d one_d] adc_model
Aup one_d ref_d zero_d reset_d up_d upb_d dff_model
Adn one_d fb_d zero_d reset_d dn_d dnb_d dff_model
Aboth [up_d dn_d] both_d and_model
Adelay both_d both_late_d delay_model
Areset [both_late_d rst_d] reset_d or_model
Azero zero_d zero_model
Adac [up_d upb_d dn_d dnb_d] [up_raw upb_raw dn_raw dnb_raw] dac_model
Bup up vss v=v(up_raw)*v(vdd)
Bupb upb vss v=v(upb_raw)*v(vdd)
Bdn dn vss v=v(dn_raw)*v(vdd)
Bdnb dnb vss v=v(dnb_raw)*v(vdd)
.model adc_model adc_bridge(in_low=0.3 in_high=0.4)
.model dac_model dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
.model dff_model d_dff(clk_delay=15p set_delay=15p reset_delay=15p)
.model and_model d_and(rise_delay=10p fall_delay=10p)
.model or_model d_or(rise_delay=10p fall_delay=10p)
.model delay_model d_buffer(rise_delay=40p fall_delay=10p)
.model zero_model d_pulldown
.ends

* pump, Icp = 1.5 uA (trim + 4) at 0.7 V, following vdd/R
.subckt pump_model up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd vss
Bpump vss vctrl i={1.5u/res_scale}*v(vdd)/0.7*(4 + (v(trim0)>0.5*v(vdd)) + 2*(v(trim1)>0.5*v(vdd)) + 4*(v(trim2)>0.5*v(vdd)) + 8*(v(trim3)>0.5*v(vdd)))*(v(up) - v(dn))/v(vdd)
.ends

* oscillator and dividers, f = f0 + kv (vctrl - v0) + kv2 (vctrl - v0)^2
* The phase starts linearly over the release's ramp, whose ends are breakpoints, rather than as a step at its
* middle, which the time step would place to within a step. In the settling run vctrl is the filter's voltage
* plus the drift tracker's correction over the chain's G, which the deck adds ahead of this input.
.subckt oscillator_model vctrl vbn pll_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd vss
+ f0=4e9 v0=0.33 kv=2.2e9 kv2=0 divide=16
Bphase vss phase i={1/divide}*(f0 + kv*(v(vctrl) - v0) + kv2*(v(vctrl) - v0)**2)*max(0, min(1, 1 - v(div_rst)/v(vdd)))*1e-9
Cphase phase vss 1e-9
Bfb fb vss v=0.5*v(vdd)*(1 + tanh(40*sin(2*pi*(v(phase) + 0.75))))
Rphase phase vss 1e15
Rclk clk_out vss 1k
.ends
