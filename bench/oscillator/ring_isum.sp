* ring and replica bias from an ideal isum
.include ../../spice/ring.sp

.param isum=120u supply_scale=1 en_level=1 en_time=2n mirror=0

* supplies
* Only the ring and replica supply moves with supply_scale. The isum source and the buffers hang on a fixed
* supply, so that a pushing point sees the ring's own sensitivity with isum held.
Vring vddr 0 {vdd*supply_scale}
Vfixed vfix 0 {vdd}

* ideal isum, or the same current through a PMOS mirror with mirror=1
* The mirror is the test source of the earlier ring runs, kept to compare with them. Its output current falls as
* the isum node rises with the ring supply, which an ideal source does not do.
Iisum vfix isum {isum*(1-mirror)}
Iref mirror_in 0 {isum*mirror}
Nmirror_in mirror_in mirror_in vfix vfix pmos_lvt l=84n nfin=128
Nmirror_out mirror_out mirror_in vfix vfix pmos_lvt l=84n nfin=128
* Isolate the mirror with 1 TOhm while the ideal source is in use, so that its leakage does not add to isum.
Rmirror_out mirror_out isum {1+1e12*(1-mirror)}
Cw_mirror_in mirror_in 0 {wire_local*wire_scale*cap_scale}
Cw_mirror_out mirror_out 0 {wire_local*wire_scale*cap_scale}

* enable through 1 kOhm, high from the start or raised at en_time
Ven_src en_src 0 pwl(0 {en_level*vdd} {en_time} {en_level*vdd} {en_time+20p} {vdd})
Ren_src en_src en 1k

* oscillator
Xreplica isum en vtail vbp vddr 0 replica_bias
Xring vtail vbp clkp clkn divp divn vddr 0 ring

* next stages, both buffers into 20 fF
Xbuffer_clk clkp clkn clk_out vfix 0 buffer
Xbuffer_div divp divn div_out vfix 0 buffer
Cserializer clk_out 0 20f
Cdivider div_out 0 20f

* wires between blocks
Cw_en en 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vtail vtail 0 {wire_between*wire_scale*cap_scale}
Cw_vbp vbp 0 {wire_between*wire_scale*cap_scale}
Cw_clkp clkp 0 {wire_between*wire_scale*cap_scale}
Cw_clkn clkn 0 {wire_between*wire_scale*cap_scale}
Cw_divp divp 0 {wire_between*wire_scale*cap_scale}
Cw_divn divn 0 {wire_between*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {wire_between*wire_scale*cap_scale}
Cw_div_out div_out 0 {wire_between*wire_scale*cap_scale}

* start the ring off balance
.ic v(clkp)={vdd} v(clkn)={0.5*vdd}
