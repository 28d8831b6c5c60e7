* vctrl force
.subckt vctrl_force cal_en cal_sel0 cal_sel1 vctrl vc1 vdd vss vmid

* invert the controls
Nn_sel0_inv sel0_b cal_sel0 vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static logic, minimum size
Np_sel0_inv sel0_b cal_sel0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static logic, minimum size
Nn_sel1_inv sel1_b cal_sel1 vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static logic, minimum size
Np_sel1_inv sel1_b cal_sel1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static logic, minimum size
Nn_en_inv en_b cal_en vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins for the 190 fins of switch gates on en_b
Np_en_inv en_b cal_en vdd vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins for the 190 fins of switch gates on en_b
Cw_sel0_b sel0_b vss {wire_local*wire_scale*cap_scale}
Cw_sel1_b sel1_b vss {wire_local*wire_scale*cap_scale}
Cw_en_b en_b vss {wire_local*wire_scale*cap_scale}

* divide the supply
* The taps sit at 0.7 of the forced levels (0.203, 0.3255 and 0.448 of vdd) so that the PMOS input pair stays in saturation at the high level. The feedback divider scales the middle node by the same 0.7.
Rlad1 vss tap_low {203k*res_scale} $ 0.203 of a 1 Meg string, 0.7 uA idle
Rlad2 tap_low tap_mid {122.5k*res_scale} $ 0.1225 of the string
Rlad3 tap_mid tap_high {122.5k*res_scale} $ 0.1225 of the string
Rlad4 tap_high tap_drift {17k*res_scale} $ 0.017 of the string, up to the window's middle at 0.465 of vdd
Rlad5 tap_drift vdd {535k*res_scale} $ remaining 0.535 of the string
Cw_tap_low tap_low vss {wire_local*wire_scale*cap_scale}
Cw_tap_mid tap_mid vss {wire_local*wire_scale*cap_scale}
Cw_tap_high tap_high vss {wire_local*wire_scale*cap_scale}
Cw_tap_drift tap_drift vss {wire_local*wire_scale*cap_scale}

* filter the tracker reference
* vmid is the window's middle itself, not a forced level, so it is its own tap above tap_high rather than tap_mid.
Rmid tap_drift vmid {250k*res_scale} $ with the string's 250 kOhm, the tracker's gate leakage of tens of pA drops under 0.1 mV
Cmid vmid vss {5p*cap_scale} $ corner near 64 kHz, takes the tracker's kickback off the string

* select the level
Nn_mux_low tap_low sel1_b sel_a vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Np_mux_low tap_low cal_sel1 sel_a vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Nn_mux_high tap_high cal_sel1 sel_a vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Np_mux_high tap_high sel1_b sel_a vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Nn_mux_a sel_a sel0_b target vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Np_mux_a sel_a cal_sel0 target vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Nn_mux_mid tap_mid cal_sel0 target vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Np_mux_mid tap_mid sel0_b target vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only a gate
Cw_sel_a sel_a vss {wire_local*wire_scale*cap_scale}
Cw_target target vss {wire_local*wire_scale*cap_scale}

* set the unit bias
Rbias vdd bias_n {200k*res_scale} $ about 1.9 uA unit current at tt
Nn_bias bias_n bias_n vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin sets the unit density
Nn_bias_mirror bias_p bias_n vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the unit into the PMOS diode
Np_bias bias_p bias_p vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin per unit for the PMOS mirrors
Cw_bias_n bias_n vss {wire_local*wire_scale*cap_scale}
Cw_bias_p bias_p vss {wire_local*wire_scale*cap_scale}

* enable the force amplifier
Nn_force_en bias_p cal_en bias_force vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ passes a static bias only
Np_force_off bias_force cal_en vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ parks the PMOS gates at vdd
Nn_force_off x_force en_b vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ parks the output gate at vss
Cw_bias_force bias_force vss {wire_local*wire_scale*cap_scale}

* drive the middle node
Np_force_tail tail_force bias_force vdd vdd pmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 5 units, about 9.5 uA
Np_force_minus diode_force sense_force tail_force vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1.2 uA per fin keeps the pair near weak inversion
Np_force_plus x_force target tail_force vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the minus device
Nn_force_diode diode_force diode_force vss vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 0.8 uA per fin keeps the pair drains low at the low level
Nn_force_load x_force diode_force vss vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Nn_force_out out_force x_force vss vss nmos_lvt l=42n nfin=750 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 4 % above the 120 times current ratio to the load, centers the offset over the window
Np_force_out out_force bias_force vdd vdd pmos_lvt l=42n nfin=300 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 300 units source 570 uA, so C1 crosses the window well inside the settling wait
Cforce_comp x_force comp_force {0.05p*cap_scale} $ kept small, a larger value makes the output inductive against the filter and it rings
Rforce_zero comp_force out_force {170*res_scale} $ about 1/gm of the output device
Cw_tail_force tail_force vss {wire_local*wire_scale*cap_scale}
Cw_diode_force diode_force vss {wire_local*wire_scale*cap_scale}
Cw_x_force x_force vss {wire_local*wire_scale*cap_scale}
Cw_comp_force comp_force vss {wire_local*wire_scale*cap_scale}
Cw_out_force out_force vss {wire_local*wire_scale*cap_scale}

* scale the feedback
* The bottom leg is switched off with cal_en low so that the hold follower does not carry its current.
Rdiv_top middle sense_force {300k*res_scale} $ 0.3 of the divider
Rdiv_bottom sense_force div_foot {698.8k*res_scale} $ 0.7 of the divider less the foot switch resistance
Cdiv_top middle sense_force {14f*cap_scale} $ matches the resistor ratio at high frequency
Cdiv_bottom sense_force vss {6f*cap_scale} $ with the pair gate, 0.3 of the capacitive divider
Nn_div_foot div_foot cal_en vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins keep the ratio error under 0.1 %
Cw_sense_force sense_force vss {wire_local*wire_scale*cap_scale}
Cw_div_foot div_foot vss {wire_local*wire_scale*cap_scale}

* switch onto the filter
Nn_force_in out_force cal_en middle vss nmos_lvt l=21n nfin=96 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ inside the loop, 96 fins keep the drop under 60 mV at full output current, which leaves the output PMOS 0.16 V at the high tap at ss_hot
Np_force_in out_force en_b middle vdd pmos_lvt l=21n nfin=96 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ inside the loop, pairs with the NMOS
Nn_force_vc1 middle cal_en vc1 vss nmos_lvt l=21n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 48 fin pairs keep each switch near 0.25 kOhm at the slow corners, 15 ns with C1
Np_force_vc1 middle en_b vc1 vdd pmos_lvt l=21n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pairs with the NMOS
Nn_force_vctrl middle cal_en vctrl vss nmos_lvt l=21n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the vc1 switch, so the force resistance measured from vctrl gives both
Np_force_vctrl middle en_b vctrl vdd pmos_lvt l=21n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pairs with the NMOS
Nn_hold middle en_b hold vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ carries only switch leakage
Np_hold middle cal_en hold vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ carries only switch leakage
Cw_middle middle vss {wire_local*wire_scale*cap_scale}

* hold the middle at vctrl
Np_hold_tail tail_hold bias_p vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one unit, about 1.9 uA
Np_hold_minus diode_hold hold tail_hold vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion leaves headroom at the high end
Np_hold_plus x_hold vctrl tail_hold vdd pmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the minus device
Nn_hold_diode diode_hold diode_hold vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin, density equal to the output device
Nn_hold_load x_hold diode_hold vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Nn_hold_out hold x_hold vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ twice the diode for zero systematic offset at one unit
Np_hold_out hold bias_p vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one unit of pull-up
Chold_comp x_hold comp_hold {0.3p*cap_scale} $ keeps unity gain near 15 MHz
Rhold_zero comp_hold hold {50k*res_scale} $ about 1/gm of the output device
Cw_tail_hold tail_hold vss {wire_local*wire_scale*cap_scale}
Cw_diode_hold diode_hold vss {wire_local*wire_scale*cap_scale}
Cw_x_hold x_hold vss {wire_local*wire_scale*cap_scale}
Cw_comp_hold comp_hold vss {wire_local*wire_scale*cap_scale}
Cw_hold hold vss {wire_local*wire_scale*cap_scale}

.ends vctrl_force
