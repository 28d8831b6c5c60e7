* band dac
.subckt band_dac band0 band1 band2 band3 vbn isum vdd vss

* mirror the units from vbn
Nbase nsum vbn vss vss nmos_lvt l=42n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 units in one device, the base current needs no averaging
Nunit0 drain0 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 unit, 16 uA at the vbn density
Nunit1_0 drain1 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one 16 uA unit per instance so the offsets of a bit average
Nunit1_1 drain1 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 1
Nunit2_0 drain2 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one 16 uA unit per instance so the offsets of a bit average
Nunit2_1 drain2 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 2
Nunit2_2 drain2 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 2
Nunit2_3 drain2 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 2
Nunit3_0 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one 16 uA unit per instance so the offsets of a bit average
Nunit3_1 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_2 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_3 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_4 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_5 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_6 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Nunit3_7 drain3 vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit of bit 3
Cw_drain0 drain0 vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_drain1 drain1 vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_drain2 drain2 vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_drain3 drain3 vss {wire_local*wire_scale*cap_scale} $ local wire load

* switch the band bits
Nswitch0 nsum band0 drain0 vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins per unit keep the triode drop near 15 mV
Nswitch1 nsum band1 drain1 vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with the units for an equal drop
Nswitch2 nsum band2 drain2 vss nmos_lvt l=21n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with the units for an equal drop
Nswitch3 nsum band3 drain3 vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with the units for an equal drop
Cw_nsum nsum vss {wire_local*wire_scale*cap_scale} $ local wire load

* cascode the summing node
Ncascode pgate vcasn nsum vss nmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion over all bands holds the nsum swing to 70 mV
Cw_pgate pgate vss {wire_local*wire_scale*cap_scale} $ local wire load

* mirror the sum into isum
Nmirror_in input_drain pgate vdd vdd pmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ large area for low flicker, l=42n keeps Vsg low for nmos cascode headroom
Ncascode_in pgate vcasp input_drain vdd pmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 192 fins keep it in weak inversion for gain at a low Vsd
Nmirror_out output_drain pgate vdd vdd pmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input device for 1:1
Ncascode_out isum vcasp output_drain vdd pmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input cascode
Cw_input_drain input_drain vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_output_drain output_drain vss {wire_local*wire_scale*cap_scale} $ local wire load

* bias the cascodes
Nbias_sink vcasp vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copy of the vbn reference, 4 uA
Rpcas pbias vcasp {45k*res_scale} $ 4 uA sets about 150 mV across the pmos mirror, and I*R tracks over corners
Nbias_pdiode pbias pbias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion like the pmos cascodes, so vcasp follows their Vsg
Nbias_source vcasn pbias vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors the pmos diode, 4 uA
Nbias_upper vcasn vcasn ndiode vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ two stacked diodes near the vbn density put nsum at 0.25 V
Nbias_lower ndiode ndiode vss vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ same as the upper diode
Cw_vcasp vcasp vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_pbias pbias vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_vcasn vcasn vss {wire_local*wire_scale*cap_scale} $ local wire load
Cw_ndiode ndiode vss {wire_local*wire_scale*cap_scale} $ local wire load

.ends band_dac
