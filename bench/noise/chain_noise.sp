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
Cw_replica_isum replica_isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
