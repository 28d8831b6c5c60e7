* isum chain noise
.include ../../spice/ring.sp

.param vctl=0.33 band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0
.param tail_ghz_per_v=0 bias_ghz_per_v=0

* supplies, control voltage and band bits
Vdd vdd 0 {vdd}
Vpll_en pll_en 0 {vdd}
Vband0 band0 0 {band_bit0*vdd}
Vband1 band1 0 {band_bit1*vdd}
Vband2 band2 0 {band_bit2*vdd}
Vband3 band3 0 {band_bit3*vdd}
Vctl vctrl 0 {vctl} ac 1

* bias chain
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band0 band1 band2 band3 0 vbn isum vdd 0 band_dac

* window middle from vctrl_force, switched off as in lock
Vlow low_src 0 0
Rcal_en low_src cal_en 1k noisy=0
Rcal_sel0 pll_en cal_sel0 1k noisy=0
Rcal_sel1 low_src cal_sel1 1k noisy=0
Xforce cal_en cal_sel0 cal_sel1 vctrl vc1 vdd 0 vmid vctrl_force

* drift tracker in tracking, its correction into isum
* Ldrift holds vdrift at its zero point for the operating point, which one with drift_hold high and vdrift free
* (drift_forced=0, 1 TOhm in series) gives first, and is open at every noise frequency, so that vdrift rides on
* C_drift with gm1's output on it as in lock.
.param drift_hold_level=0 drift_level=0.35 drift_forced=1
Vdrift_hold drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold drift_hold_src drift_hold 1k noisy=0
Vdrift vdrift_src 0 {drift_level}
Rdrift vdrift_src vdrift_held {1+1e12*(1-drift_forced)} noisy=0
Ldrift vdrift_held vdrift 1e6
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd 0 drift_tracker

* isum held, and copied into replica_bias
* Eisum holds the chain's isum at the replica's input voltage, low-passed far below 1 kHz, so the operating
* point is that of the connected chain while every noise frequency sees a held isum. Fisum copies the chain's
* current into the replica without noise, and Hsense gives it as a voltage, 1 V per A. Ecopy buffers the
* replica's input for the hold. With the hold's 1 kOhm on that node, replica_bias's noise at ring_frequency
* came out twice as large at tt, and the probe's transfer 3 % low at ss_hot.
Vsense isum isum_held 0
Eisum isum_held 0 isum_hold 0 1
Ecopy isum_copy 0 replica_isum 0 1
Rhold isum_copy isum_hold 1k noisy=0
Chold isum_hold 0 1
Fisum 0 replica_isum Vsense 1
Hsense isum_sense 0 Vsense 1
Iprobe 0 replica_isum 0 ac 1

* replica_bias, loaded by the ring at its DC point
* The ring rests at its balanced point, where vtail and vbp see its gates as at a crossing.
Xreplica replica_isum pll_en vtail vbp vdd 0 replica_bias
Xring vtail vbp clkp clkn divp divn vdd 0 ring

* ring frequency from vtail and vbp
* Eweight gives the ring's frequency move in GHz through its measured gains, so a noise run at
* ring_frequency keeps the correlation between the two nodes.
Eweight ring_frequency 0 poly(2) vtail 0 vbp 0 0 {tail_ghz_per_v} {bias_ghz_per_v}

* wires between blocks
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_cal_en cal_en 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel0 cal_sel0 0 {wire_between*wire_scale*cap_scale}
Cw_cal_sel1 cal_sel1 0 {wire_between*wire_scale*cap_scale}
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}
Cw_replica_isum replica_isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
