* vtoi
.subckt vtoi vctrl vbn isum vdd vss

* amplifier bias
Nbias pbias vbn vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half the vbn reference gives a 2 uA tail
Npbias pbias pbias vdd vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the tail device
Ntail tail pbias vdd vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion leaves the tail working with 60 mV at the window top

* input pair and mirror load
Nin mirror vctrl tail vdd pmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 12 fins at 80 nA each hold Vsg near 0.2 V for headroom
Nfb drive sense tail vdd pmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input device
Nload mirror mirror vss vss nmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long channel raises the amplifier gain
Nloadout drive mirror vss vss nmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cdrive drive vss {150f*cap_scale} $ dominant pole for about 480 MHz closed-loop bandwidth with little peaking

* gate driver
Ndriver gate drive vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 fins keep the drive node near 0.25 V inside the amplifier swing
Ndiode gate gate vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one eighth of the pass device at equal current density

* pass device and output mirror
* The loop drives a PMOS pass device rather than an NMOS follower, because the follower gate would need more than vdd at the window top.
Npass sense gate vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 128 fins keep Vdsat low at the window top and flicker noise low
Nout isum gate vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the pass device 1 to 1
Rsense sense vss {6.54k*res_scale} $ 4.6 % above 6.25k cancels the mirror gain from the drain voltage difference

* wire loads
Cw_pbias pbias vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_tail tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror mirror vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_drive drive vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_gate gate vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_sense sense vss {wire_local*wire_scale*cap_scale} $ local wire
.ends vtoi
