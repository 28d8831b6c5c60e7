* ring and replica bias from an ideal isum
.include ../spice/ring.sp

.param isum=120u supply_scale=1 en_level=1 en_time=2n

* supplies
* Only the ring and replica supply moves with supply_scale. The isum source and the buffers hang on a fixed
* supply, so that a pushing point sees the ring's own sensitivity with isum held.
Vring vddr 0 {vdd*supply_scale}
Vfixed vfix 0 {vdd}

* ideal isum
Iisum vfix isum {isum}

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
