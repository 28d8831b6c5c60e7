* buffer

.subckt buffer inp inn out vdd vss drive=1

* couple ring nodes
* The ring nodes sit near vdd - 0.18 V, far above an inverter trip point, so they are coupled
* through capacitors and each input inverter is held at its own trip point by a feedback resistor.
Cca inp ga {2f*cap_scale} $ 2 fF passes 80 % of the ring swing and loads the ring node by about 0.26 fF
Ccb inn gb {2f*cap_scale} $ matches Cca

* self-bias input inverters
* With no ring swing every stage rests at its trip point and the buffer draws about 0.2 mA at tt.
Rfa ga xa {1meg*res_scale} $ 1 Mohm sets the high-pass corner far below the ring band and keeps the feedback ripple small
Rfb gb xb {1meg*res_scale} $ matches Rfa
Nna xa ga vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 42 nm against the 21 nm PMOS puts the trip point at vdd/2
Npa xa ga vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ two fins rather than one take about 25 ps off the delay
Nnb xb gb vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nna
Npb xb gb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npa

* cross-couple both sides
* The weak latch makes both sides switch near the differential crossing instead of at each single-ended one.
Nnla xa xb vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one long fin keeps the latch well below the input inverters
Npla xa xb vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one long fin keeps the latch well below the input inverters
Nnlb xb xa vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nnla
Nplb xb xa vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npla

* drive the output
* drive scales both stages to the load against 20 fF, in whole fins of at least one. The input side stays
* full size at any drive, so both buffers load the ring alike.
Nnp pd xb vss vss nmos_lvt l=21n nfin={max(1,nint(10*drive))} delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fanout of about 3.5 into the output stage
Npp pd xb vdd vdd pmos_lvt l=21n nfin={max(1,nint(14*drive))} delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 7 to 5 over the NMOS balances rise and fall
Nno out pd vss vss nmos_lvt l=21n nfin={max(1,nint(36*drive))} delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 36 fins keep the 20-80 % fall into 20 fF under 15 ps at ss_hot
Npo out pd vdd vdd pmos_lvt l=21n nfin={max(1,nint(48*drive))} delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 48 fins match the rise to the NMOS fall

* wire loads
Cw_ga ga vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_gb gb vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_xa xa vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_xb xb vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_pd pd vss {wire_local*wire_scale*cap_scale} $ local wire

.ends
